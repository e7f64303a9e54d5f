* taffeta core: decoder, latch-drivers and the analog core
* The decoder and the drivers' latches run on VDDL, the drivers' hold gates on VDDD.
.subckt core VDDA VDDD VDDL VSS IREF CLKL CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 OH OUTP OUTN PD HOLD

* analog first, so its mismatch draws match the ramp bench's
xanalog VDDA VSS IREF vswh OUTP OUTN gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 VDDD PD analog
xdrivers VDDD VDDL VSS vswh CLKL dec_b0 dec_b1 dec_b2 dec_b3 dec_u1 dec_u2 dec_u3 dec_u4 dec_u5 dec_u6 dec_u7 dec_u8 dec_u9 dec_u10 dec_u11 dec_u12 dec_u13 dec_u14 dec_u15 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 HOLD drivers

* estimated gate runs, each driver output to its switch gates: the driver row and the switch row
* are drawn, the runs between them are not yet
cwire_gp0 gp0 VSS 10f
cwire_gn0 gn0 VSS 10f
cwire_gp1 gp1 VSS 10f
cwire_gn1 gn1 VSS 10f
cwire_gp2 gp2 VSS 10f
cwire_gn2 gn2 VSS 10f
cwire_gp3 gp3 VSS 10f
cwire_gn3 gn3 VSS 10f
cwire_gp4 gp4 VSS 10f
cwire_gn4 gn4 VSS 10f
cwire_gp5 gp5 VSS 10f
cwire_gn5 gn5 VSS 10f
cwire_gp6 gp6 VSS 10f
cwire_gn6 gn6 VSS 10f
cwire_gp7 gp7 VSS 10f
cwire_gn7 gn7 VSS 10f
cwire_gp8 gp8 VSS 10f
cwire_gn8 gn8 VSS 10f
cwire_gp9 gp9 VSS 10f
cwire_gn9 gn9 VSS 10f
cwire_gp10 gp10 VSS 10f
cwire_gn10 gn10 VSS 10f
cwire_gp11 gp11 VSS 10f
cwire_gn11 gn11 VSS 10f
cwire_gp12 gp12 VSS 10f
cwire_gn12 gn12 VSS 10f
cwire_gp13 gp13 VSS 10f
cwire_gn13 gn13 VSS 10f
cwire_gp14 gp14 VSS 10f
cwire_gn14 gn14 VSS 10f
cwire_gp15 gp15 VSS 10f
cwire_gn15 gn15 VSS 10f
cwire_gp16 gp16 VSS 10f
cwire_gn16 gn16 VSS 10f
cwire_gp17 gp17 VSS 10f
cwire_gn17 gn17 VSS 10f
cwire_gp18 gp18 VSS 10f
cwire_gn18 gn18 VSS 10f

xdecoder VDDL VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 OH dec_b0 dec_b1 dec_b2 dec_b3 dec_u1 dec_u2 dec_u3 dec_u4 dec_u5 dec_u6 dec_u7 dec_u8 dec_u9 dec_u10 dec_u11 dec_u12 dec_u13 dec_u14 dec_u15 decoder
.ends core
