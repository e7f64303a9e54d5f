* kit cells for the tests, in the kit's port order
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_and2_1 X A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
