* taffeta input register and clock buffer, on the switched supply VDDL

.subckt inreg VDDL VSS CLK D0 D1 D2 D3 D4 D5 D6 D7 T0 T1 T2 T3 T4 T5 T6 T7 TSEL ONEHOT
+ CLKL CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 OH PD_N CLKG

* clock gate and buffer
* The gate's latch takes PD_N only while CLK is low, so the clock starts after power-down with
* no short pulse. CLKG clocks the sequencer.
XCLKGATE CLKG CLK PD_N VDDL VSS sg13g2_lgcp_1
XCLKBUF CLKL CLKG VDDL VSS sg13g2_buf_8


* code source select
XSEL0 sel0 D0 T0 TSEL VDDL VSS sg13g2_mux2_1
XSEL1 sel1 D1 T1 TSEL VDDL VSS sg13g2_mux2_1
XSEL2 sel2 D2 T2 TSEL VDDL VSS sg13g2_mux2_1
XSEL3 sel3 D3 T3 TSEL VDDL VSS sg13g2_mux2_1
XSEL4 sel4 D4 T4 TSEL VDDL VSS sg13g2_mux2_1
XSEL5 sel5 D5 T5 TSEL VDDL VSS sg13g2_mux2_1
XSEL6 sel6 D6 T6 TSEL VDDL VSS sg13g2_mux2_1
XSEL7 sel7 D7 T7 TSEL VDDL VSS sg13g2_mux2_1
XSELOH seloh ONEHOT TSEL VDDL VSS sg13g2_and2_1

* code register
XTIE reset_off VDDL VSS sg13g2_tiehi
XREG0 reg0 CLKL sel0 reset_off VDDL VSS sg13g2_dfrbpq_1
XREG1 reg1 CLKL sel1 reset_off VDDL VSS sg13g2_dfrbpq_1
XREG2 reg2 CLKL sel2 reset_off VDDL VSS sg13g2_dfrbpq_1
XREG3 reg3 CLKL sel3 reset_off VDDL VSS sg13g2_dfrbpq_1
XREG4 reg4 CLKL sel4 reset_off VDDL VSS sg13g2_dfrbpq_1
XREG5 reg5 CLKL sel5 reset_off VDDL VSS sg13g2_dfrbpq_1
XREG6 reg6 CLKL sel6 reset_off VDDL VSS sg13g2_dfrbpq_1
XREG7 reg7 CLKL sel7 reset_off VDDL VSS sg13g2_dfrbpq_1
XREGOH reg_oh CLKL seloh reset_off VDDL VSS sg13g2_dfrbpq_1

* The code leaves through a delay cell, so the latches in the core have closed before it changes.
* Without it the decoder's glitches reached the unary latches while they were closing, and a
* delay on the register clock instead would have lengthened D's hold time at the pin.
XDLY0 CODE0 reg0 VDDL VSS sg13g2_dlygate4sd3_1
XDLY1 CODE1 reg1 VDDL VSS sg13g2_dlygate4sd3_1
XDLY2 CODE2 reg2 VDDL VSS sg13g2_dlygate4sd3_1
XDLY3 CODE3 reg3 VDDL VSS sg13g2_dlygate4sd3_1
XDLY4 CODE4 reg4 VDDL VSS sg13g2_dlygate4sd3_1
XDLY5 CODE5 reg5 VDDL VSS sg13g2_dlygate4sd3_1
XDLY6 CODE6 reg6 VDDL VSS sg13g2_dlygate4sd3_1
XDLY7 CODE7 reg7 VDDL VSS sg13g2_dlygate4sd3_1
XDLYOH OH reg_oh VDDL VSS sg13g2_dlygate4sd3_1

.ends
