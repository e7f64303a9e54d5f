* the whole IP with the sequencer in Icarus, on a force-and-sense tester

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Viref iref_supply 0 {vdd}
* reference current with a 1 GOhm source resistance and 5 pF of pin and tester capacitance
Iref iref_supply iref 1.6u
Riref iref_supply iref 1G
Ciref iref 0 5p

* tester: clock, reset, TEST and D through 1 kOhm
Rclk clk_drive clk 1k
Rrst rst_drive rst_n 1k
Rtest test_drive test 1k
Rd0 d0_drive d0 1k
Rd1 d1_drive d1 1k
Rd2 d2_drive d2 1k
Rd3 d3_drive d3 1k
Rd4 d4_drive d4 1k
Rd5 d5_drive d5 1k
Rd6 d6_drive d6 1k
Rd7 d7_drive d7 1k

* force-and-sense hold of OUTP, 0.13 V below VDDA
.param tester_ohms = 1
Vforce force vdda -0.13
Rforce force outp {tester_ohms}
Cpin outp 0 50p

Xdut vdda vddd 0 iref clk rst_n test d0 d1 d2 d3 d4 d5 d6 d7 outp outn busy pd taffeta_walk
Rpd pd 0 1k
Cloadn outn 0 2p
Cbusy busy 0 10f

* The bridges switch at VDDD/2 with no band between in_low and in_high, because an unknown band
* made two posedges of every CLK edge in the Verilog.
.model walk_sampler adc_bridge in_low={vddd/2} in_high={vddd/2}
.model walk_driver dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n
.model walk_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer.vvp"]
