* taffeta step: 0x7F to 0x80 settling, and the same step with D moving on the clock edge
.include $ROOT/spice/analog.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/converter.spice
.include $ROOT/build/stim/step.spice

.include $ROOT/benches/supplies_fixture.spice
.include $ROOT/benches/converter_fixture.spice

.control
save v(outp) v(outn) v(clk) v(xdut.xcore.xanalog.line_u8) v(xdut.xcore.vswh)
tran 10n $&step_stop 0 50n
set wr_vecnames
set wr_singlescale
wrdata step.txt all
.endc
.end
