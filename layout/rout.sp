* taffeta array: one unit's current and output resistance in the drawn array
Vdd vdd 0 {vdd}
Vline line 0 0.6

* bench reference: a cascoded unit copy, both devices diode connected, fed 50 nA
* through a 1 GOhm source resistance
Iref vdd vbc 50n
Rref vdd vbc 1G
XMreference_cascode vbc vbc vbn 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XMreference_sink vbn vbn 0 0 sg13_lv_nmos w=1u l=40u ng=1 m=1

Xarray 0 vbn vbc lineb0 line line line line line line line line line line line line line line line line line line array
Vb0 lineb0 line 0

.control
dc vline 0.5 0.7 0.1
let current = -i(vb0)
let unit = current[1] * 1e9
let rout = 0.2 / (current[2] - current[0]) / 1e9
echo "unit_na = $&unit"
echo "unit_rout_gohm = $&rout"
.endc
.end
