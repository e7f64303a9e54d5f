* taffeta wake: PD falls at 0xFF, VDDL comes up and the output settles
.include $ROOT/spice/analog.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/converter.spice
.include $ROOT/spice/taffeta.spice
.include $ROOT/build/stim/wake.spice

.include $ROOT/benches/supplies_fixture.spice

* power-down, reset and TEST from the tester through 1 kOhm
Rpd pd_drive pd 1k
Rrst rst_n vddd 1k
Rtest test 0 1k
Xdut vdda vddd 0 iref clk rst_n test d0 d1 d2 d3 d4 d5 d6 d7 outp outn busy pd taffeta
Cbusy busy 0 10f

* as in the pd bench
.option noopiter

* VDDL joins the header to every logic cell, and Sparse's factorisation of that node took 3.3 times
* the CPU of KLU's for the same time points (power bench at slow, every figure within 0.001 mV).
.options klu

.control
tran 10n $&wake_stop 0 500n
set wr_vecnames
set wr_singlescale
wrdata wake.txt all
.endc
.end
