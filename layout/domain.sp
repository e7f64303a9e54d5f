* taffeta switched supply: header on and off, VDDL's capacitance and HOLD's release, on the leaf alone

* header on: 1 mA drawn from VDDL, PD low
Vddd_on vddd_on 0 {vdd}
Iload vddl_on 0 1m
Xon vddd_on 0 vddl_on 0 0 vddd_on 0 pd_n_on hold_on seqrst_n_on busy_on domain

* header off: VDDL held at 0 V, PD high
Vddd_off vddd_off 0 {vdd}
Vvddl_off vddl_off 0 0
Xoff vddd_off 0 vddl_off vddd_off 0 vddd_off 0 pd_n_off hold_off seqrst_n_off busy_off domain

* VDDL's capacitance: header off, VDDL ramped by 0.2 V in 20 ns up to VDDD
Vddd_cap vddd_cap 0 {vdd}
Vramp vddl_cap 0 PWL(0 {vdd - 0.2} 400n {vdd - 0.2} 420n {vdd})
Xcap vddd_cap 0 vddl_cap vddd_cap 0 vddd_cap 0 pd_n_cap hold_cap seqrst_n_cap busy_cap domain

* HOLD's release: CLK runs from the start, PD falls between its third and fourth rising edges
Vddd_hold vddd_hold 0 {vdd}
Vpd_source pd_source 0 PWL(0 {vdd} 220n {vdd} 221n 0)
Rpd pd_source pd_hold 1k
Vclk_source clk_source 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_source clk_hold 1k
Xhold vddd_hold 0 vddl_hold pd_hold clk_hold vddd_hold 0 pd_n_hold hold_hold seqrst_n_hold busy_hold domain

.control
set num_threads=1
save vddd_on vddl_on vddd_hold i(Vvddl_off) i(Vramp) pd_hold clk_hold hold_hold
tran 10p 600n 0 0.1n

* Every measure starts at an impossible value, so a failed one prints no figure.
let supply = -1
meas tran supply find v(vddd_hold) at=10n
let half = supply / 2

* on-resistance: 1 mA gives kOhm as volts
let high = -1
let low = -1
meas tran high avg v(vddd_on) from=500n to=600n
meas tran low avg v(vddl_on) from=500n to=600n
if high > 0 & low > 0
  let drop = high - low
  echo "ron_kohm = $&drop"
else
  echo "domain bench: no levels measured across the header"
end

* off current from VDDD into VDDL at 0 V
let leak = 1
meas tran leak avg i(Vvddl_off) from=500n to=600n
if leak < 1
  let leak_na = leak * 1e9
  echo "off_na = $&leak_na"
else
  echo "domain bench: no off current measured"
end

* VDDL's capacitance from the ramp's current, away from its corners
let ramp_current = 1
meas tran ramp_current avg i(Vramp) from=405n to=415n
if ramp_current < 0
  let cap_pf = -ramp_current / (0.2 / 20e-9) * 1e12
  echo "vddl_cap_pf = $&cap_pf"
else
  echo "domain bench: no ramp current measured"
end

* CLK's rising edges between PD's fall and HOLD's fall; HOLD must be high before PD falls
let t_pd = -1
let t_hold = -1
let before = -1
meas tran t_pd when v(pd_hold) = half fall=1
meas tran t_hold when v(hold_hold) = half fall=1
if t_pd > 0
  let t_before = t_pd - 5e-9
  meas tran before find v(hold_hold) at=$&t_before
end
if supply > 0 & t_pd > 0 & t_hold > t_pd & before > 0.9 * supply
  let edges = 0
  foreach k 1 2 3 4 5 6
    let edge = -1
    meas tran edge when v(clk_hold) = half rise=$k
    if edge < 0
      echo "domain bench: rising edge $k of CLK not found"
      let edges = -100
    end
    if edge > t_pd & edge < t_hold
      let edges = edges + 1
    end
  end
  if edges >= 0
    echo "hold_edges = $&edges"
  end
else
  echo "domain bench: HOLD was not high before PD fell, or was never released"
end
.endc
.end
