* taffeta ramp: static transfer over all 256 codes through the latch-drivers, as a slow transient
.include $ROOT/spice/analog.spice
.include $ROOT/spice/core.spice
.include $ROOT/build/stim/ramp.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* reference current with a 1 GOhm source resistance
Iref vdda iref 1.6u
Riref vdda iref 1G

* latches held transparent
Vclkl clkl_drive 0 0
Rclkl clkl_drive clkl 1k

* latch-driver inputs through 1 kOhm from the code source, B0 B1 B2 B3 U1 to U15
Rd0 d0_drive d0 1k
Rd1 d1_drive d1 1k
Rd2 d2_drive d2 1k
Rd3 d3_drive d3 1k
Rd4 d4_drive d4 1k
Rd5 d5_drive d5 1k
Rd6 d6_drive d6 1k
Rd7 d7_drive d7 1k
Rd8 d8_drive d8 1k
Rd9 d9_drive d9 1k
Rd10 d10_drive d10 1k
Rd11 d11_drive d11 1k
Rd12 d12_drive d12 1k
Rd13 d13_drive d13 1k
Rd14 d14_drive d14 1k
Rd15 d15_drive d15 1k
Rd16 d16_drive d16 1k
Rd17 d17_drive d17 1k
Rd18 d18_drive d18 1k

* analog first, in the same order as in core, so both draw the same mismatch
Xdut vdda 0 iref vswh outp outn gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 vddd pd analog
* the latches on VDDD and HOLD low: the header and HOLD belong to the converter
Xdrivers vddd vddd 0 vswh clkl d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 hold drivers
Rpd pd 0 1k
Rhold hold 0 1k

* The decoder only turns the code into element inputs, so the bench drives the latch-drivers
* directly and the codes bench runs the decoder at speed. A DC sweep through the latch-drivers fell
* back to gmin stepping at about half the code changes and ran past 10 minutes, so each code is held
* 1 us in a transient and the end of each hold is read. The order changes one element at a time.
* Only the settled ends are read, so the time step may be coarse through each driver's edge: these
* tolerances moved the read values by less than 0.001 LSB from reltol 1e-4 with the default trtol,
* and a 1 us step limit in place of 250 ns by less than 0.0002 LSB. Each code is read in the 50 ns
* before the next input edge starts, because the edge's first nanosecond already kicks the output
* by 0.02 LSB through the latch-driver.
.option reltol=1e-3 trtol=100
.options klu

.control
save v(outp) v(outn)
tran 1n 256u 0 1u
let vout = v(outn) - v(outp)
wrdata ramp.txt vout
.endc
.end
