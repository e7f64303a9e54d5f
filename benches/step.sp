* taffeta step: 0x7F to 0x80 settling, and the same step with D moving on the clock edge
.include $ROOT/spice/analog.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/converter.spice
.include $ROOT/build/stim/step.spice

.include $ROOT/benches/supplies_fixture.spice
.include $ROOT/benches/converter_fixture.spice

.control
save v(outp) v(outn) v(clk) v(xdut.xcore.xanalog.line_u8) v(xdut.xcore.vswh)
* A 50 ns step limit stopped the run at the slow_res_low crossing on a CLK edge; 20 ns runs through
* (design notes). The breakpoints still hold the step fine while the output settles.
tran 10n $&step_stop 0 20n
set wr_vecnames
set wr_singlescale
wrdata step.txt all
.endc
.end
