 sg13g2_dfrbpq_1 test_sync$_DFF_PN0_ (.D(test_meta),
    .Q(test_sync),
    .RESET_B(net1),
    .CLK(clknet_1_1__leaf_clock_n));
 sg13g2_lgcp_1 u_clock_gate (.GATE(clock_enable),
    .CLK(net66),
    .GCLK(gated_clk));
 sg13g2_dlygate4sd3_1 u_hold_delay (.A(test_sync),
    .X(test_delayed));
