module register_decoder (B0,
    CLK,
    D0,
    D1,
    R,
    U1);
 output B0;
 input CLK;
 input D0;
 input D1;
 input R;
 output U1;

 wire \u_inreg.reg0 ;
 wire \u_inreg.reg1 ;
 wire code0;
 wire code1;
 wire oh;

 sg13g2_dfrbpq_1 \u_inreg.XREG0  (.CLK(CLK),
    .D(D0),
    .Q(\u_inreg.reg0 ),
    .RESET_B(R));
 sg13g2_dfrbpq_1 \u_inreg.XREG1  (.CLK(CLK),
    .D(D1),
    .Q(\u_inreg.reg1 ),
    .RESET_B(R));
 sg13g2_buf_1 \u_inreg.XOUT0  (.A(\u_inreg.reg0 ),
    .X(code0));
 sg13g2_buf_1 \u_inreg.XOUT1  (.A(\u_inreg.reg1 ),
    .X(code1));
 sg13g2_buf_1 \u_inreg.XOH  (.A(\u_inreg.reg0 ),
    .X(oh));
 sg13g2_buf_1 \u_decoder.XB0  (.A(code0),
    .X(B0));
 sg13g2_and2_1 \u_decoder.XU1  (.A(code1),
    .B(oh),
    .X(U1));
endmodule
