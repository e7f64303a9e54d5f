* taffeta core: decoder, latch-drivers and the analog core
.subckt core VDDA VDDD VSS IREF CLKL CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 OH OUTP OUTN PD

* analog first, so its mismatch draws match the ramp bench's
xanalog VDDA VSS IREF vswh OUTP OUTN gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 VDDD PD analog
xdrivers VDDD VSS vswh CLKL dec_b0 dec_b1 dec_b2 dec_b3 dec_u1 dec_u2 dec_u3 dec_u4 dec_u5 dec_u6 dec_u7 dec_u8 dec_u9 dec_u10 dec_u11 dec_u12 dec_u13 dec_u14 dec_u15 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 PD drivers
xdecoder VDDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 OH dec_b0 dec_b1 dec_b2 dec_b3 dec_u1 dec_u2 dec_u3 dec_u4 dec_u5 dec_u6 dec_u7 dec_u8 dec_u9 dec_u10 dec_u11 dec_u12 dec_u13 dec_u14 dec_u15 decoder
.ends core
