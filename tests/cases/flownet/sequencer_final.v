module sequencer (CLK,
    Q);
 input CLK;
 output [1:0] Q;

 wire net1;

 sg13g2_dfrbpq_1 \Q[0]$_DFF_PN0_  (.CLK(CLK),
    .D(net1),
    .Q(Q[0]),
    .RESET_B(net1));
 sg13g2_buf_1 output2 (.A(Q[0]),
    .X(Q[1]));
 sg13g2_and2_1 _3_ (.A(Q[1]),
    .B(),
    .X(net1));
endmodule
