* taffeta ramp: static transfer of the core over all 256 codes
.include $ROOT/spice/core.spice
.include $ROOT/build/stim/ramp.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Viref iref_supply 0 {vdd}
* reference current with a 1 GOhm source resistance
Iref iref_supply iref 1.6u
Riref iref_supply iref 1G

* latches held transparent
Vclkl clkl_drive 0 0
Rclkl clkl_drive clkl 1k
Roh oh 0 1k

* code counter at the decoder's inputs, 1 kOhm a line
Rd0 d0_drive code0 1k
Rd1 d1_drive code1 1k
Rd2 d2_drive code2 1k
Rd3 d3_drive code3 1k
Rd4 d4_drive code4 1k
Rd5 d5_drive code5 1k
Rd6 d6_drive code6 1k
Rd7 d7_drive code7 1k

Xdut vdda vddd 0 iref clkl code0 code1 code2 code3 code4 code5 code6 code7 oh outp outn core

* A DC sweep of the codes fell back to gmin stepping at every point, so the codes are stepped
* in time. Each is held for 1 us because the cascode bias recovers from a major carry with a
* time constant near 90 ns, and the 100 ns step cap keeps the quiet part cheap.
.control
save v(outp) v(outn)
tran 100n 256.05u
let vout = v(outn) - v(outp)
wrdata ramp.txt vout
.endc
.end
