* taffeta core: decoder, latch-drivers and the analog core
.subckt core VDDA VDDD VSS IREF CLKL CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 OH OUTP OUTN

* analog first, so its mismatch draws match the ramp bench's
xanalog VDDA VSS IREF vswh OUTP OUTN gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 analog
xdrivers VDDD VSS vswh CLKL dec_b0 dec_b1 dec_b2 dec_b3 dec_u1 dec_u2 dec_u3 dec_u4 dec_u5 dec_u6 dec_u7 dec_u8 dec_u9 dec_u10 dec_u11 dec_u12 dec_u13 dec_u14 dec_u15 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 drivers
xdecoder VDDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 OH dec_b0 dec_b1 dec_b2 dec_b3 dec_u1 dec_u2 dec_u3 dec_u4 dec_u5 dec_u6 dec_u7 dec_u8 dec_u9 dec_u10 dec_u11 dec_u12 dec_u13 dec_u14 dec_u15 decoder
.ends core

* the 19 latch-drivers, B0 B1 B2 B3 U1 to U15, on their own so that the ramp bench can
* drive their inputs without the decoder
.subckt drivers VDDD VSS VSWH CLKL D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18
xlatch0 VDDD VSS VSWH CLKL D0 GP0 GN0 latchdrv
xlatch1 VDDD VSS VSWH CLKL D1 GP1 GN1 latchdrv
xlatch2 VDDD VSS VSWH CLKL D2 GP2 GN2 latchdrv
xlatch3 VDDD VSS VSWH CLKL D3 GP3 GN3 latchdrv
xlatch4 VDDD VSS VSWH CLKL D4 GP4 GN4 latchdrv
xlatch5 VDDD VSS VSWH CLKL D5 GP5 GN5 latchdrv
xlatch6 VDDD VSS VSWH CLKL D6 GP6 GN6 latchdrv
xlatch7 VDDD VSS VSWH CLKL D7 GP7 GN7 latchdrv
xlatch8 VDDD VSS VSWH CLKL D8 GP8 GN8 latchdrv
xlatch9 VDDD VSS VSWH CLKL D9 GP9 GN9 latchdrv
xlatch10 VDDD VSS VSWH CLKL D10 GP10 GN10 latchdrv
xlatch11 VDDD VSS VSWH CLKL D11 GP11 GN11 latchdrv
xlatch12 VDDD VSS VSWH CLKL D12 GP12 GN12 latchdrv
xlatch13 VDDD VSS VSWH CLKL D13 GP13 GN13 latchdrv
xlatch14 VDDD VSS VSWH CLKL D14 GP14 GN14 latchdrv
xlatch15 VDDD VSS VSWH CLKL D15 GP15 GN15 latchdrv
xlatch16 VDDD VSS VSWH CLKL D16 GP16 GN16 latchdrv
xlatch17 VDDD VSS VSWH CLKL D17 GP17 GN17 latchdrv
xlatch18 VDDD VSS VSWH CLKL D18 GP18 GN18 latchdrv

* estimated wire loads: the switch-drive rail along the row, and each driver to its switch gates
cwire_vswh VSWH VSS 50f
cwire_gp0 GP0 VSS 10f
cwire_gn0 GN0 VSS 10f
cwire_gp1 GP1 VSS 10f
cwire_gn1 GN1 VSS 10f
cwire_gp2 GP2 VSS 10f
cwire_gn2 GN2 VSS 10f
cwire_gp3 GP3 VSS 10f
cwire_gn3 GN3 VSS 10f
cwire_gp4 GP4 VSS 10f
cwire_gn4 GN4 VSS 10f
cwire_gp5 GP5 VSS 10f
cwire_gn5 GN5 VSS 10f
cwire_gp6 GP6 VSS 10f
cwire_gn6 GN6 VSS 10f
cwire_gp7 GP7 VSS 10f
cwire_gn7 GN7 VSS 10f
cwire_gp8 GP8 VSS 10f
cwire_gn8 GN8 VSS 10f
cwire_gp9 GP9 VSS 10f
cwire_gn9 GN9 VSS 10f
cwire_gp10 GP10 VSS 10f
cwire_gn10 GN10 VSS 10f
cwire_gp11 GP11 VSS 10f
cwire_gn11 GN11 VSS 10f
cwire_gp12 GP12 VSS 10f
cwire_gn12 GN12 VSS 10f
cwire_gp13 GP13 VSS 10f
cwire_gn13 GN13 VSS 10f
cwire_gp14 GP14 VSS 10f
cwire_gn14 GN14 VSS 10f
cwire_gp15 GP15 VSS 10f
cwire_gn15 GN15 VSS 10f
cwire_gp16 GP16 VSS 10f
cwire_gn16 GN16 VSS 10f
cwire_gp17 GP17 VSS 10f
cwire_gn17 GN17 VSS 10f
cwire_gp18 GP18 VSS 10f
cwire_gn18 GN18 VSS 10f
.ends drivers
