* taffeta thermometer decoder with one-hot option

.subckt decoder VDDL VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 OH
+ B0 B1 B2 B3 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15

* binary elements
XB0 B0 CODE0 VDDL VSS sg13g2_buf_1
XB1 B1 CODE1 VDDL VSS sg13g2_buf_1
XB2 B2 CODE2 VDDL VSS sg13g2_buf_1
XB3 B3 CODE3 VDDL VSS sg13g2_buf_1

* two-bit thermometers of the MSB pairs
XLOW1 low1 CODE4 CODE5 VDDL VSS sg13g2_or2_1
XLOW3 low3 CODE4 CODE5 VDDL VSS sg13g2_and2_1
XHIGH1 high1 CODE6 CODE7 VDDL VSS sg13g2_or2_1
XHIGH3 high3 CODE6 CODE7 VDDL VSS sg13g2_and2_1

* m >= k
XT1 therm1 high1 low1 VDDL VSS sg13g2_or2_1
XT2 therm2 high1 CODE5 VDDL VSS sg13g2_or2_1
XT3 therm3 high1 low3 VDDL VSS sg13g2_or2_1
XT5 therm5 high1 low1 CODE7 VDDL VSS sg13g2_a21o_1
XT6 therm6 high1 CODE5 CODE7 VDDL VSS sg13g2_a21o_1
XT7 therm7 high1 low3 CODE7 VDDL VSS sg13g2_a21o_1
XT9 therm9 CODE7 low1 high3 VDDL VSS sg13g2_a21o_1
XT10 therm10 CODE7 CODE5 high3 VDDL VSS sg13g2_a21o_1
XT11 therm11 CODE7 low3 high3 VDDL VSS sg13g2_a21o_1
XT13 therm13 high3 low1 VDDL VSS sg13g2_and2_1
XT14 therm14 high3 CODE5 VDDL VSS sg13g2_and2_1
XT15 therm15 high3 low3 VDDL VSS sg13g2_and2_1

* With OH asserted U(k) = m >= k and not m >= k+1, which is m == k.
XN1 next1 OH therm2 VDDL VSS sg13g2_nand2_1
XN2 next2 OH therm3 VDDL VSS sg13g2_nand2_1
XN3 next3 OH high1 VDDL VSS sg13g2_nand2_1
XN4 next4 OH therm5 VDDL VSS sg13g2_nand2_1
XN5 next5 OH therm6 VDDL VSS sg13g2_nand2_1
XN6 next6 OH therm7 VDDL VSS sg13g2_nand2_1
XN7 next7 OH CODE7 VDDL VSS sg13g2_nand2_1
XN8 next8 OH therm9 VDDL VSS sg13g2_nand2_1
XN9 next9 OH therm10 VDDL VSS sg13g2_nand2_1
XN10 next10 OH therm11 VDDL VSS sg13g2_nand2_1
XN11 next11 OH high3 VDDL VSS sg13g2_nand2_1
XN12 next12 OH therm13 VDDL VSS sg13g2_nand2_1
XN13 next13 OH therm14 VDDL VSS sg13g2_nand2_1
XN14 next14 OH therm15 VDDL VSS sg13g2_nand2_1

* unary elements
XU1 U1 therm1 next1 VDDL VSS sg13g2_and2_1
XU2 U2 therm2 next2 VDDL VSS sg13g2_and2_1
XU3 U3 therm3 next3 VDDL VSS sg13g2_and2_1
XU4 U4 high1 next4 VDDL VSS sg13g2_and2_1
XU5 U5 therm5 next5 VDDL VSS sg13g2_and2_1
XU6 U6 therm6 next6 VDDL VSS sg13g2_and2_1
XU7 U7 therm7 next7 VDDL VSS sg13g2_and2_1
XU8 U8 CODE7 next8 VDDL VSS sg13g2_and2_1
XU9 U9 therm9 next9 VDDL VSS sg13g2_and2_1
XU10 U10 therm10 next10 VDDL VSS sg13g2_and2_1
XU11 U11 therm11 next11 VDDL VSS sg13g2_and2_1
XU12 U12 high3 next12 VDDL VSS sg13g2_and2_1
XU13 U13 therm13 next13 VDDL VSS sg13g2_and2_1
XU14 U14 therm14 next14 VDDL VSS sg13g2_and2_1
XU15 U15 therm15 VDDL VSS sg13g2_buf_1

.ends
