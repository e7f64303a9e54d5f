* two-bit register
.subckt inreg VDDL VSS CLK D0 D1 CODE0 CODE1 OH R
XREG0 reg0 CLK D0 R VDDL VSS sg13g2_dfrbpq_1
XREG1 reg1 CLK D1 R VDDL VSS sg13g2_dfrbpq_1
XOUT0 CODE0 reg0 VDDL VSS sg13g2_buf_1
XOUT1 CODE1 reg1 VDDL VSS sg13g2_buf_1
XOH OH reg0 VDDL VSS sg13g2_buf_1
.ends
