* taffeta unit: one unit's current (B0) in the array, element lines held at 0.6 V
Vdda vdda 0 {vdd}
Viref iref_supply 0 {vdd}
* reference current with a 1 GOhm source resistance
Iref iref_supply iref 1.6u
Riref iref_supply iref 1G
Vline line 0 0.6

Xbias vdda 0 iref vbn vbc vswh vdda pd bias
Rpd pd 0 1k
* the replica's seven segments, as in rload
Xseg vdda 0 outp outn vswh rload
Xarray 0 vbn vbc lineb0 line line line line line line line line line line line line line line line line line line array
Vb0 lineb0 line 0

.control
op
let unit = -i(vb0) * 1e9
echo "unit_na = $&unit"
.endc
.end
