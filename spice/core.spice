* taffeta core: decoder, latch-drivers and the analog core
.subckt core VDDA VDDD VSS IREF CLKL CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 OH OUTP OUTN

* analog first, so its mismatch draws match the ramp bench's
xanalog VDDA VSS IREF OUTP OUTN gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 analog

* latch-drivers, B0 B1 B2 B3 U1 to U15
xlatch0 VDDD VSS CLKL dec_b0 gp0 gn0 latchdrv
xlatch1 VDDD VSS CLKL dec_b1 gp1 gn1 latchdrv
xlatch2 VDDD VSS CLKL dec_b2 gp2 gn2 latchdrv
xlatch3 VDDD VSS CLKL dec_b3 gp3 gn3 latchdrv
xlatch4 VDDD VSS CLKL dec_u1 gp4 gn4 latchdrv
xlatch5 VDDD VSS CLKL dec_u2 gp5 gn5 latchdrv
xlatch6 VDDD VSS CLKL dec_u3 gp6 gn6 latchdrv
xlatch7 VDDD VSS CLKL dec_u4 gp7 gn7 latchdrv
xlatch8 VDDD VSS CLKL dec_u5 gp8 gn8 latchdrv
xlatch9 VDDD VSS CLKL dec_u6 gp9 gn9 latchdrv
xlatch10 VDDD VSS CLKL dec_u7 gp10 gn10 latchdrv
xlatch11 VDDD VSS CLKL dec_u8 gp11 gn11 latchdrv
xlatch12 VDDD VSS CLKL dec_u9 gp12 gn12 latchdrv
xlatch13 VDDD VSS CLKL dec_u10 gp13 gn13 latchdrv
xlatch14 VDDD VSS CLKL dec_u11 gp14 gn14 latchdrv
xlatch15 VDDD VSS CLKL dec_u12 gp15 gn15 latchdrv
xlatch16 VDDD VSS CLKL dec_u13 gp16 gn16 latchdrv
xlatch17 VDDD VSS CLKL dec_u14 gp17 gn17 latchdrv
xlatch18 VDDD VSS CLKL dec_u15 gp18 gn18 latchdrv

xdecoder VDDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 OH dec_b0 dec_b1 dec_b2 dec_b3 dec_u1 dec_u2 dec_u3 dec_u4 dec_u5 dec_u6 dec_u7 dec_u8 dec_u9 dec_u10 dec_u11 dec_u12 dec_u13 dec_u14 dec_u15 decoder

* estimated wire loads from the latch-drivers to the switch gates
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
.ends core
