* taffeta codes: the converter at 1 MS/s through every major carry
.include $ROOT/spice/analog.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/converter.spice
.include $ROOT/build/stim/codes.spice

.include $ROOT/benches/supplies_fixture.spice
.include $ROOT/benches/converter_fixture.spice

.control
save v(outp) v(outn)
* Only the end of each code is read. A 20 ns step limit stopped the run at slow with the model's
* NaN until IREF had its 5 pF; with it, 20 ns gives the INL of a 5 ns limit (design notes).
tran 5n $&codes_stop 0 20n
let vout = v(outn) - v(outp)
wrdata codes.txt vout
.endc
.end
