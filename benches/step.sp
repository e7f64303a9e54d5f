* taffeta step: 0x7F to 0x80 settling, and the same step with D moving on the clock edge
.include $ROOT/spice/analog.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/converter.spice
.include $ROOT/build/stim/step.spice

.include $ROOT/benches/supplies_fixture.spice

* The operating point at slow failed in Newton's first iteration once the HOLD flops were in;
* gmin stepping from the start converges, as in the pd bench.
.option noopiter

* VDDL joins the header to every logic cell, and Sparse's factorisation of that node took 3.3 times
* the CPU of KLU's for the same time points (power bench at slow, every figure within 0.001 mV).
.options klu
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
