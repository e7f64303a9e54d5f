* taffeta pd: supply current in power-down with the clock running
.include $ROOT/spice/analog.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/converter.spice
.include $ROOT/spice/taffeta.spice
.include $ROOT/build/stim/pd.spice

.include $ROOT/benches/supplies_fixture.spice

* power-down, reset and TEST from the tester through 1 kOhm
Rpd pd_drive pd 1k
Rrst rst_n vddd 1k
Rtest test 0 1k
Xdut vdda vddd 0 iref clk rst_n test d0 d1 d2 d3 d4 d5 d6 d7 outp outn busy pd taffeta
Cbusy busy 0 10f

* Newton's first iteration on the operating point failed at 1.08 V on VDDD and the transient
* start failed after it; gmin stepping from the start converges (design notes).
.option noopiter

* VDDL joins the header to every logic cell, and Sparse's factorisation of that node took 3.3 times
* the CPU of KLU's for the same time points (power bench at slow, every figure within 0.001 mV).
.options klu

.control
save v(outp) v(outn) v(clk) v(pd) v(busy) vdda#branch vddd#branch v(xdut.vddl) v(xdut.xconverter.hold)
tran 10n $&pd_stop 0 200n
set wr_vecnames
set wr_singlescale
wrdata pd.txt all
.endc
.end
