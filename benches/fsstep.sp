* taffeta fsstep: full-scale settling, 0x00 to 0xFF and back
.include $ROOT/spice/analog.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/converter.spice
.include $ROOT/build/stim/fsstep.spice

.include $ROOT/benches/supplies_fixture.spice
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
