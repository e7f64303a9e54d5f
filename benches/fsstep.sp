* taffeta fsstep: full-scale settling, 0x00 to 0xFF and back
.include $ROOT/spice/analog.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/converter.spice
.include $ROOT/build/stim/fsstep.spice

.include $ROOT/benches/supplies_fixture.spice

* The operating point at slow failed in Newton's first iteration once the HOLD flops were in;
* gmin stepping from the start converges, as in the pd bench.
.option noopiter

* VDDL joins the header to every logic cell, and Sparse's factorisation of that node took 3.3 times
* the CPU of KLU's for the same time points (power bench at slow, every figure within 0.001 mV).
.options klu
.include $ROOT/benches/converter_fixture.spice

.control
save v(outp) v(outn) v(clk)
* The stimulus's breakpoints keep the step below 8 ns while each step settles. At tt, 2 ns moved
* settle_ns by 0.12 ns, and a window left to the 20 ns limit read its step 27 ns short. They also
* keep it below 0.1 ns across every CLK edge, where the model's NaN stopped the run at some points
* of the robustness sweep at the sign-off's tolerance and at a tighter one.
tran 10n $&fsstep_stop 0 20n
set wr_vecnames
set wr_singlescale
wrdata fsstep.txt all
.endc
.end
