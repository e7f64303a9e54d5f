* taffeta ramp: static transfer of the core over all 256 codes
.include $ROOT/spice/core.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda iref 1.6u

* latches held transparent
Vclkl clkl_drive 0 0
Rclkl clkl_drive clkl 1k
Roh oh 0 1k

* code source, one DC point a code
Vcode code 0 0
Bd0 d0_drive 0 V = {vddd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
Bd1 d1_drive 0 V = {vddd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
Bd2 d2_drive 0 V = {vddd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
Bd3 d3_drive 0 V = {vddd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
Bd4 d4_drive 0 V = {vddd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
Bd5 d5_drive 0 V = {vddd} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
Bd6 d6_drive 0 V = {vddd} * (floor((v(code) + 0.25) / 64) - 2 * floor((v(code) + 0.25) / 128))
Bd7 d7_drive 0 V = {vddd} * (floor((v(code) + 0.25) / 128) - 2 * floor((v(code) + 0.25) / 256))
Rd0 d0_drive code0 1k
Rd1 d1_drive code1 1k
Rd2 d2_drive code2 1k
Rd3 d3_drive code3 1k
Rd4 d4_drive code4 1k
Rd5 d5_drive code5 1k
Rd6 d6_drive code6 1k
Rd7 d7_drive code7 1k

Xdut vdda vddd 0 iref clkl code0 code1 code2 code3 code4 code5 code6 code7 oh outp outn core

.control
dc vcode 0 255 1
let vout = v(outn) - v(outp)
wrdata ramp.txt vout
.endc
.end
