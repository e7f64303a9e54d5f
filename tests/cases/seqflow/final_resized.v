 sg13g2_lgcp_1 u_clock_gate (.GATE(clock_enable),
    .CLK(net66),
    .GCLK(gated_clk));
 sg13g2_buf_1 u_hold_delay (.A(test_sync),
    .X(test_delayed));
