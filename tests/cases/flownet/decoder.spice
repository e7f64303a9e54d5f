* both bits
.subckt decoder VDDL VSS CODE0 CODE1 OH
+ B0 U1
XB0 B0 CODE0 VDDL VSS sg13g2_buf_1
XU1 U1 CODE1 OH VDDL VSS sg13g2_and2_1
.ends
