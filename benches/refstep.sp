* taffeta refstep: step response of the reference loop, IREF stepped up 10 % at full scale
.include $ROOT/spice/analog.spice
.include $ROOT/spice/core.spice
.include $ROOT/build/stim/refstep.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* the stimulus steps Iref from iref_supply; 1 GOhm source resistance, 5 pF of pin and tester capacitance
Viref iref_supply 0 {vdd}
Riref iref_supply iref 1G
Ciref iref 0 5p

* every element on the positive output, latches transparent
Vclkl clkl_drive 0 0
Rclkl clkl_drive clkl 1k
Roh oh 0 1k
Vcode code_drive 0 {vddd}
Rd0 code_drive code0 1k
Rd1 code_drive code1 1k
Rd2 code_drive code2 1k
Rd3 code_drive code3 1k
Rd4 code_drive code4 1k
Rd5 code_drive code5 1k
Rd6 code_drive code6 1k
Rd7 code_drive code7 1k

* tester holds OUTP at VDDA, so its current is the array's whole output current
Vhold outp vdda 0
Cloadn outn 0 2p

* VDDL straight from VDDD and HOLD low: the header and HOLD belong to the converter
Xdut vdda vddd vddd 0 iref clkl code0 code1 code2 code3 code4 code5 code6 code7 oh outp outn pd hold core
Rpd pd 0 1k
Rhold hold 0 1k

.control
save vhold#branch
tran 20n 45u 0 100n
let pin = -i(vhold)
wrdata refstep.txt pin
.endc
.end
