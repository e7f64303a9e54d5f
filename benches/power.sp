* taffeta power: supply current with the code toggling 0x00 and 0xFF at 1 MS/s
.include $ROOT/spice/core.spice
.include $ROOT/spice/converter.spice
.include $ROOT/build/stim/power.spice

.include $ROOT/benches/converter_fixture.spice

.control
save vdda#branch vddd#branch viref#branch
tran 10n 22.05u
let idda = -i(vdda)
let iddd = -i(vddd)
let iiref = -i(viref)
wrdata power.txt idda iddd iiref
.endc
.end
