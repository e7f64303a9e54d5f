* taffeta macro: 0x7F to 0x80 on the extracted macro, read at its pins
.include $ROOT/build/stim/macrostep.spice

.include $ROOT/benches/supplies_fixture.spice

* as in the converter's step deck: gmin stepping from the start, and KLU for the VDDL node
.option noopiter
.options klu

* the whole macro in normal operation: reset released, TEST low
Vrst rst_drive 0 PWL(0 0 200n 0 202n {vddd})
Rrst rst_drive rst_n 1k
Rtest test 0 1k
Xdut vdda vddd 0 iref clk rst_n test d0 d1 d2 d3 d4 d5 d6 d7 outp outn busy pd taffeta
Rpd pd 0 1k
Cbusy busy 0 10f

.control
save v(outp) v(outn) v(clk)
tran 10n $&macrostep_stop 0 20n
set wr_vecnames
set wr_singlescale
wrdata macrostep.txt all
.endc
.end
