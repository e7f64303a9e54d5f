* taffeta on its supplies, fed by a pattern generator, into 2 pF a side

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
Vrst rst_drive 0 PWL(0 0 200n 0 202n {vddd})
Rrst rst_drive rst_n 1k
Rtest test 0 1k

Xdut vdda vddd 0 iref clk rst_n test d0 d1 d2 d3 d4 d5 d6 d7 outp outn busy taffeta
Cloadp outp 0 2p
Cloadn outn 0 2p
Cbusy busy 0 10f
