* taffeta pintime: the logic, driver row and switch gates clocked at the edges of the pin timing
.include $ROOT/spice/core.spice
.include $ROOT/spice/converter.spice

* The analog core without bias and array: the switch row and loads stay as drawn, so the drivers
* see their real gate load, and the element lines and VSWH come from ideal stand-ins.
.subckt analog VDDA VSS IREF VSWH OUTP OUTN GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13
+ GP14 GP15 GP16 GP17 GP18 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17
+ GN18 VDDD PD
xswitches VSS OUTP OUTN line_b0 line_b1 line_b2 line_b3 line_u1 line_u2 line_u3 line_u4 line_u5 line_u6
+ line_u7 line_u8 line_u9 line_u10 line_u11 line_u12 line_u13 line_u14 line_u15 GP0 GP1 GP2 GP3 GP4 GP5 GP6
+ GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10
+ GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 switches
xrload VDDA VSS OUTP OUTN vswh_level rload

* element currents, 50 nA a unit
* tanh gives each sink a compliance of a few tens of mV, so a line whose two switches are both
* off in an edge stays near VSS instead of being driven far below it
Bline_b0 line_b0 VSS I = 50n * tanh(v(line_b0) / 50m)
Bline_b1 line_b1 VSS I = 100n * tanh(v(line_b1) / 50m)
Bline_b2 line_b2 VSS I = 200n * tanh(v(line_b2) / 50m)
Bline_b3 line_b3 VSS I = 400n * tanh(v(line_b3) / 50m)
Bline_u1 line_u1 VSS I = 800n * tanh(v(line_u1) / 50m)
Bline_u2 line_u2 VSS I = 800n * tanh(v(line_u2) / 50m)
Bline_u3 line_u3 VSS I = 800n * tanh(v(line_u3) / 50m)
Bline_u4 line_u4 VSS I = 800n * tanh(v(line_u4) / 50m)
Bline_u5 line_u5 VSS I = 800n * tanh(v(line_u5) / 50m)
Bline_u6 line_u6 VSS I = 800n * tanh(v(line_u6) / 50m)
Bline_u7 line_u7 VSS I = 800n * tanh(v(line_u7) / 50m)
Bline_u8 line_u8 VSS I = 800n * tanh(v(line_u8) / 50m)
Bline_u9 line_u9 VSS I = 800n * tanh(v(line_u9) / 50m)
Bline_u10 line_u10 VSS I = 800n * tanh(v(line_u10) / 50m)
Bline_u11 line_u11 VSS I = 800n * tanh(v(line_u11) / 50m)
Bline_u12 line_u12 VSS I = 800n * tanh(v(line_u12) / 50m)
Bline_u13 line_u13 VSS I = 800n * tanh(v(line_u13) / 50m)
Bline_u14 line_u14 VSS I = 800n * tanh(v(line_u14) / 50m)
Bline_u15 line_u15 VSS I = 800n * tanh(v(line_u15) / 50m)

* VSWH: the bias's 32-unit replica sets its level through the seven segments
* The clock here runs ten times the converter's, and the drivers' gate charge would pull the
* segments' 140 kOhm down by 100 mV, so an ideal follower holds the level and the 18 pF of MIM
* gives each edge its charge.
Ireplica vswh_level VSS 1.6u
Efollow vswh_follow VSS vswh_level VSS 1
Rfollow vswh_follow VSWH 1k
Cmim VSWH VDDA 18p

* outputs from the switch row to the loads and pins
cwire_outp OUTP VSS 15f
cwire_outn OUTN VSS 15f
.ends analog

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Riref iref 0 1Meg

* pattern generator, 1 kOhm a line, and the outputs' 2 pF a side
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

* the sequencer is gated off while TEST is low, so its outputs are tied low as in the converter benches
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
Rbusyl busyl 0 1k
Rrst rst_n vddd 1k

* power-down from the tester through 1 kOhm
Rpd pd_drive pd 1k
Xdut vdda vddd 0 iref clk d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 t7 tsel onehot outp outn pd clkg
+ rst_n seqrst_n busyl busy vddl converter

* The run starts in power-down, as the wake bench does, and the same options carry its operating point.
.option noopiter
.options klu

.control
tran 10n $&pintime_stop 0 20n
set wr_vecnames
set wr_singlescale
wrdata pintime.txt all
rusage all
.endc
.end
