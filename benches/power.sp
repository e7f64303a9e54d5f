* taffeta power: supply current of the whole IP with the code toggling 0x00 and 0xFF at 1 MS/s
.include $ROOT/spice/analog.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/converter.spice
.include $ROOT/spice/taffeta.spice
.include $ROOT/build/stim/power.spice

.include $ROOT/benches/supplies_fixture.spice

* The operating point at slow failed in Newton's first iteration once the HOLD flops were in;
* gmin stepping from the start converges, as in the pd bench.
.option noopiter

* VDDL joins the header to every logic cell, and Sparse's factorisation of that node took 3.3 times
* the CPU of KLU's for the same time points (power bench at slow, every figure within 0.001 mV).
.options klu

* the whole IP, held in normal operation: reset released, TEST low
Vrst rst_drive 0 PWL(0 0 200n 0 202n {vddd})
Rrst rst_drive rst_n 1k
Rtest test 0 1k
Xdut vdda vddd 0 iref clk rst_n test d0 d1 d2 d3 d4 d5 d6 d7 outp outn busy pd taffeta
Rpd pd 0 1k
Cbusy busy 0 10f

.control
* A 20 ns step limit stopped the run at slow on IREF at 7 us, before the stimulus held the step
* below 0.1 ns across every CLK edge and before reltol 5e-5. Now 20 and 40 ns run through at tt,
* slow and fast with every figure within 0.01 mV and 0.01 uA of 10 ns, and 40 ns takes 6 % fewer
* iterations (design notes).
tran 40n $&power_stop 0 40n
let celsius = 0 * time + $temp
set wr_vecnames
set wr_singlescale
wrdata power.txt all
.endc
.end
