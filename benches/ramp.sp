* taffeta ramp: static transfer of the analog core over all 256 codes, as a DC sweep
.include $ROOT/spice/analog.spice
.include $ROOT/build/stim/ramp.spice

Vdda vdda 0 {vdd}
* reference current with a 1 GOhm source resistance
Iref vdda iref 1.6u
Riref vdda iref 1G

* switch gates at the rails through 1 kOhm, as the latch-drivers hold them between codes
Rgp0 gp0_drive gp0 1k
Rgn0 gn0_drive gn0 1k
Rgp1 gp1_drive gp1 1k
Rgn1 gn1_drive gn1 1k
Rgp2 gp2_drive gp2 1k
Rgn2 gn2_drive gn2 1k
Rgp3 gp3_drive gp3 1k
Rgn3 gn3_drive gn3 1k
Rgp4 gp4_drive gp4 1k
Rgn4 gn4_drive gn4 1k
Rgp5 gp5_drive gp5 1k
Rgn5 gn5_drive gn5 1k
Rgp6 gp6_drive gp6 1k
Rgn6 gn6_drive gn6 1k
Rgp7 gp7_drive gp7 1k
Rgn7 gn7_drive gn7 1k
Rgp8 gp8_drive gp8 1k
Rgn8 gn8_drive gn8 1k
Rgp9 gp9_drive gp9 1k
Rgn9 gn9_drive gn9 1k
Rgp10 gp10_drive gp10 1k
Rgn10 gn10_drive gn10 1k
Rgp11 gp11_drive gp11 1k
Rgn11 gn11_drive gn11 1k
Rgp12 gp12_drive gp12 1k
Rgn12 gn12_drive gn12 1k
Rgp13 gp13_drive gp13 1k
Rgn13 gn13_drive gn13 1k
Rgp14 gp14_drive gp14 1k
Rgn14 gn14_drive gn14 1k
Rgp15 gp15_drive gp15 1k
Rgn15 gn15_drive gn15 1k
Rgp16 gp16_drive gp16 1k
Rgn16 gn16_drive gn16 1k
Rgp17 gp17_drive gp17 1k
Rgn17 gn17_drive gn17 1k
Rgp18 gp18_drive gp18 1k
Rgn18 gn18_drive gn18 1k

Xdut vdda 0 iref outp outn gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 analog

* The decoder and latch-drivers only set the switch gates to the rails in a static transfer, and
* they doubled the run time, so the bench drives the gates of a code counter directly; the codes
* bench runs them at speed. The transfer is static, so it is a DC sweep of the code: the gates move
* from one code to the next over 8 points (a whole-code step left Newton to gmin stepping at every
* point), and the measurement reads the 256 integer points.
.control
save v(outp) v(outn)
dc vcode 0 255 0.125
let vout = v(outn) - v(outp)
wrdata ramp.txt vout
.endc
.end
