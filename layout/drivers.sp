* taffeta driver row: where a driver's two switch gates cross below VSWH when its D toggles with the
* latch transparent (CLKL low), every output loaded by its switch pair
Vddd vddd 0 {vdd}
Vddl vddl 0 {vdd}
Vdda vdda 0 {vdd}
Vvswh vswh 0 {vdd - 0.25}
Vclkl clkl 0 0
Vhold hold 0 0

* B0, whose switches have the largest gates (0.3 x 10 um), toggles; the other inputs stay low
Vd0 d0 0 pulse(0 {vdd} 5n 100p 100p 20n 100n)
Xdrivers vddd vddl 0 vswh clkl d0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 hold drivers

* the switch row, its outputs held at the mid-scale level and each element line drawing its
* element's current, with a soft limit near 0 V in case both switches of a pair open
Voutp outp 0 {vdd - 0.13}
Voutn outn 0 {vdd - 0.13}
Xswitches 0 outp outn l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 switches
Bl0 l0 0 I = 50n * tanh(v(l0) / 0.05)
Bl1 l1 0 I = 100n * tanh(v(l1) / 0.05)
Bl2 l2 0 I = 200n * tanh(v(l2) / 0.05)
Bl3 l3 0 I = 400n * tanh(v(l3) / 0.05)
Bl4 l4 0 I = 800n * tanh(v(l4) / 0.05)
Bl5 l5 0 I = 800n * tanh(v(l5) / 0.05)
Bl6 l6 0 I = 800n * tanh(v(l6) / 0.05)
Bl7 l7 0 I = 800n * tanh(v(l7) / 0.05)
Bl8 l8 0 I = 800n * tanh(v(l8) / 0.05)
Bl9 l9 0 I = 800n * tanh(v(l9) / 0.05)
Bl10 l10 0 I = 800n * tanh(v(l10) / 0.05)
Bl11 l11 0 I = 800n * tanh(v(l11) / 0.05)
Bl12 l12 0 I = 800n * tanh(v(l12) / 0.05)
Bl13 l13 0 I = 800n * tanh(v(l13) / 0.05)
Bl14 l14 0 I = 800n * tanh(v(l14) / 0.05)
Bl15 l15 0 I = 800n * tanh(v(l15) / 0.05)
Bl16 l16 0 I = 800n * tanh(v(l16) / 0.05)
Bl17 l17 0 I = 800n * tanh(v(l17) / 0.05)
Bl18 l18 0 I = 800n * tanh(v(l18) / 0.05)
* the array's element line, about 100 fF for B0 (design notes)
Cl0 l0 0 100f

.control
tran 1p 45n 0 5p
meas tran t_rise when v(gp0) = v(gn0) cross=1
meas tran t_fall when v(gp0) = v(gn0) cross=2
meas tran v_rise find v(gp0) at=t_rise
meas tran v_fall find v(gp0) at=t_fall
meas tran vswh_rise find v(vswh) at=t_rise
meas tran vswh_fall find v(vswh) at=t_fall
let rise_mv = (vswh_rise - v_rise) * 1e3
let fall_mv = (vswh_fall - v_fall) * 1e3
let rise_ns = (t_rise - 5.05e-9) * 1e9
let fall_ns = (t_fall - 25.15e-9) * 1e9
echo "cross_mv = $&rise_mv"
echo "cross_mv = $&fall_mv"
echo "cross_rise_mv = $&rise_mv"
echo "cross_fall_mv = $&fall_mv"
echo "cross_rise_ns = $&rise_ns"
echo "cross_fall_ns = $&fall_ns"
.endc
.end
