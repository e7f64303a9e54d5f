* taffeta walk: the test-mode walk read by a force-and-sense tester on OUTP
.include $ROOT/spice/analog.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/converter.spice
.include $ROOT/spice/taffeta.spice
.include $ROOT/build/stim/walk.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Viref iref_supply 0 {vdd}
* reference current with a 1 GOhm source resistance
Iref iref_supply iref 1.6u
Riref iref_supply iref 1G

* tester: clock, reset and TEST through 1 kOhm, D held at 0x00
Rclk clk_drive clk 1k
Rrst rst_drive rst_n 1k
Rtest test_drive test 1k
Rd0 d0 0 1k
Rd1 d1 0 1k
Rd2 d2 0 1k
Rd3 d3 0 1k
Rd4 d4 0 1k
Rd5 d5 0 1k
Rd6 d6 0 1k
Rd7 d7 0 1k

* force-and-sense hold of OUTP, 0.13 V below VDDA, through 1 Ohm
Vforce force vdda -0.13
Rforce force outp 1
Cpin outp 0 50p

Xdut vdda vddd 0 iref clk rst_n test d0 d1 d2 d3 d4 d5 d6 d7 outp outn busy taffeta
Cloadn outn 0 2p
Cbusy busy 0 10f

.control
set wr_vecnames
set wr_singlescale
tran 10n 11.8u
wrdata walk.txt all
.endc
.end
