* taffeta codes: the converter at 1 MS/s through every major carry
.include $ROOT/spice/analog.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/converter.spice
.include $ROOT/build/stim/codes.spice

.include $ROOT/benches/supplies_fixture.spice
.include $ROOT/benches/converter_fixture.spice

.control
save v(outp) v(outn)
tran 10n $&codes_stop 0 50n
let vout = v(outn) - v(outp)
wrdata codes.txt vout
.endc
.end
