* the converter on its supplies, fed by a pattern generator, into 2 pF a side
* The sequencer is left out because its clock is gated off while TEST is low, and its reset
* outputs (every one at VSS) are tied low here instead.

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Viref iref_supply 0 {vdd}
Iref iref_supply iref 1.6u

* pattern generator, 1 kOhm a line
Rclk clk_drive clk 1k
Rd0 d0_drive d0 1k
Rd1 d1_drive d1 1k
Rd2 d2_drive d2 1k
Rd3 d3_drive d3 1k
Rd4 d4_drive d4 1k
Rd5 d5_drive d5 1k
Rd6 d6_drive d6 1k
Rd7 d7_drive d7 1k
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 0 1k
Rt6 t6 0 1k
Rt7 t7 0 1k
Rtsel tsel 0 1k
Ronehot onehot 0 1k

Xdut vdda vddd 0 iref clk d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 t7 tsel onehot outp outn converter
Cloadp outp 0 2p
Cloadn outn 0 2p
