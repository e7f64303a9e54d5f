* taffeta op: headroom of every conducting switch, cascode and unit at 0x00 and 0xFF
.include $ROOT/spice/analog.spice
.include $ROOT/spice/core.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* reference current with a 1 GOhm source resistance
Iref vdda iref 1.6u
Riref vdda iref 1G

Vclkl clkl_drive 0 0
Rclkl clkl_drive clkl 1k
Roh oh 0 1k

* all bits follow one source: 0x00 at 0, 0xFF at 1
Vcode code 0 0
Bcode code_drive 0 V = {vddd} * v(code)
Rd0 code_drive code0 1k
Rd1 code_drive code1 1k
Rd2 code_drive code2 1k
Rd3 code_drive code3 1k
Rd4 code_drive code4 1k
Rd5 code_drive code5 1k
Rd6 code_drive code6 1k
Rd7 code_drive code7 1k

* VDDL straight from VDDD and HOLD low: the header and HOLD belong to the converter
Xdut vdda vddd vddd 0 iref clkl code0 code1 code2 code3 code4 code5 code6 code7 oh outp outn pd hold core
Rpd pd 0 1k
Rhold hold 0 1k

.control
set wr_vecnames
set wr_singlescale
dc vcode 0 1 1
wrdata op.txt all
.endc
.end
