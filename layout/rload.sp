* taffeta loads: each drawn load against a kit rppd of the schematic's size, and the drop of the
* VSWH chain against seven loads, all at the reference current of 1.6 uA
Vdda vdda 0 {vdd}
Xrload vdda 0 outp outn vswh rload
Ip outp 0 1.6u
In outn 0 1.6u
Ichain vswh 0 1.6u

* reference: the schematic's load as the kit draws it, at the same current; a strip drawn to another
* length or width differs from it at every corner, where the sheet resistance moves both alike
Xreference vdda reference 0 rppd w=0.5e-6 l=39.1e-6 m=1 b=0
Ireference reference 0 1.6u

.control
op
let reference = (v(vdda) - v(reference)) / 1.6e-6
let rp = (v(vdda) - v(outp)) / 1.6e-6
let rn = (v(vdda) - v(outn)) / 1.6e-6
let chain = (v(vdda) - v(vswh)) / 1.6e-6
let rp_kohm = rp / 1e3
let rn_kohm = rn / 1e3
let reference_kohm = reference / 1e3
let rp_err = abs(rp / reference - 1) * 100
let rn_err = abs(rn / reference - 1) * 100
let chain_p = abs(chain / (7 * rp) - 1) * 100
let chain_n = abs(chain / (7 * rn) - 1) * 100
let chain_mv = (v(vdda) - v(vswh)) * 1e3
echo "reference_kohm = $&reference_kohm"
echo "load_kohm = $&rp_kohm"
echo "load_kohm = $&rn_kohm"
echo "load_err_pct = $&rp_err"
echo "load_err_pct = $&rn_err"
echo "chain_mv = $&chain_mv"
echo "chain_err_pct = $&chain_p"
echo "chain_err_pct = $&chain_n"
.endc
.end
