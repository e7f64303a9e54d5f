* taffeta walk: the test-mode walk read by a force-and-sense tester on OUTP
.include $ROOT/spice/analog.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/converter.spice
.include $ROOT/build/stim/walk_top.spice
.include $ROOT/build/stim/walk.spice
.include $ROOT/benches/walk_fixture.spice

* as in the power bench: VDDL's node is cheaper to factor with KLU
.options klu

.control
* XSPICE bridges drop the truncation tolerance to 1 unless xtrtol is set, which cost 65 % more
* time points at every clock edge; the bridges need no finer timing than the rest of the deck.
set xtrtol=7
tran 10n $&walk_stop 0 20n
set wr_vecnames
set wr_singlescale
wrdata walk.txt all
.endc
.end
