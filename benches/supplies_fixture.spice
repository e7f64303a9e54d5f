* supplies, reference current and a pattern generator for the transient benches

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Viref iref_supply 0 {vdd}
* reference current with a 1 GOhm source resistance and 5 pF of pin and tester capacitance
Iref iref_supply iref 1.6u
Riref iref_supply iref 1G
Ciref iref 0 5p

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
Cloadp outp 0 2p
Cloadn outn 0 2p
