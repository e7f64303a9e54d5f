* taffeta codes: the converter at 1 MS/s through every major carry
.include $ROOT/spice/analog.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/converter.spice
.include $ROOT/build/stim/codes.spice

.include $ROOT/benches/supplies_fixture.spice

* The operating point at slow failed in Newton's first iteration once the HOLD flops were in;
* gmin stepping from the start converges, as in the pd bench.
.option noopiter

* VDDL joins the header to every logic cell, and Sparse's factorisation of that node took 3.3 times
* the CPU of KLU's for the same time points (power bench at slow, every figure within 0.001 mV).
.options klu
.include $ROOT/benches/converter_fixture.spice

.control
save v(outp) v(outn)
* The stimulus holds the step below 0.1 ns across every CLK edge, after the run stopped at slow
* on the drawn netlists at 8.5 us (design notes, "Junction NaN traced to a decoder cell"). Limits
* of 50, 20 and 10 ns had stopped slow before those breakpoints and reltol 5e-5; with them, 40 ns
* (the output pole's tau) ran through at every corner with INL as at 5 ns, and 22 % fewer
* iterations at tt (design notes, "Codes with a longer step limit").
tran 40n $&codes_stop 0 40n
let vout = v(outn) - v(outp)
wrdata codes.txt vout
.endc
.end
