* taffeta bias: the VSWH replica's current into a held rail, and IREF's pin voltage
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vpd pd 0 0

* reference current from a 1 GOhm source
Iref vdda iref 1.6u
Rref vdda iref 1G

* VSWH held 0.25 V below VDDA, near where the seven rload segments put it
Vswh vdda vswh 0.25

Xbias vdda 0 iref vbn vbc vswh vddd pd bias

.control
op
let replica = i(vswh) * 1e6
let pin = v(iref)
echo "current_ua = $&replica"
echo "iref_v = $&pin"
.endc
.end
