# taffeta

taffeta is an 8-bit current-steering DAC for IHP SG13G2, built as the bias and threshold DAC of a
microcontroller's analog block. It converts at up to 1 MS/s with an LSB of 50 nA, so full scale is
12.75 uA into two 20 kOhm rppd loads tied to VDDA. The four MSBs drive fifteen unary elements of 16
unit sources through a thermometer decoder, and the four LSBs drive binary elements of 8, 4, 2 and 1
units. Each element is a group of cascoded 50 nA NMOS unit sinks steered by an NMOS differential
switch. An element that is on sinks its current from OUTP, so the differential output
V(OUTN) - V(OUTP) rises by 2 mV per code, from -255 mV at 0x00 to +255 mV at 0xFF.

Firmware writes static codes, so the design is sized for DNL and INL under mismatch first. A
production tester reads every element through the sequencer's test walk (datasheet, "Test mode"),
and a Python model fed with block simulations of the same netlists gives the SFDR of a full-scale
tone.

What sets the design apart is the switch drive. The switch gates do not swing to VDDD. The
latch-drivers' output stage runs from VSWH, a rail that the bias makes as VDDA less seven load-sized
rppd segments carrying a copy of the reference current. VSWH therefore tracks the output's low level
over process, supply, temperature and sheet resistance, and the conducting switch keeps its
saturation margin with short, small switches whose gate charge barely moves the output (a 2 mV
glitch on the mid-scale step in place of the 65 mV of gates driven to VDDD).

PD (high = off) powers the converter down. The bias lets go of VBN and pulls it to VSS, the drivers
hold both switch gates at VSWH, which rises to VDDA, and a PMOS header switches off VDDL, the supply
of the logic (clock gate, register, decoder, sequencer and the drivers' latches), so the logic's
leakage stops. PD's input stage, the header's drive, two flops that make HOLD and the gates that
HOLD forces stay up on VDDD. HOLD is high while PD is high and until the second rising edge of CLK
after PD falls. It resets the sequencer, clamps BUSY low and holds the drivers' NOR gates, so both
switches of every pair conduct and the output rests at zero while VDDL comes back and the register
takes D on the first edge. The code is not kept through power-down. VBC is held one PMOS threshold
below VDDD while PD is high, so the reference cascodes conduct from the moment PD falls and VBN
settles without overshoot. PD must be high while the supplies ramp up, because with PD low VBC
starts from VSS and the output overshoots full scale before it settles (datasheet, "Power-down").

```
                         |<------------------------ VDDL, switched ------------------------>|
 D[7:0] -------------------+
 TEST ------> sequencer -> T[7:0], TSEL, ONEHOT -> inreg -> code[7:0], onehot -> decoder -> B0..B3, U1..U15
 CLK ---> clock gate --+-----------------------------------^  |                                      |
          (CLKG)                                              +-> CLKL --------------> 19 x latchdrv: latch (VDDL)
 PD, CLK, RST_N -> domain (VDDD): header VDDD -> VDDL, HOLD, sequencer reset, BUSY clamp   |   NOR gates on HOLD (VDDD)
                          |                                                                 v   output stage -> GP, GN (VSS..VSWH)
                          +-- HOLD ---------------------------------------------------------+
 IREF 1.6 uA -> bias -> VBN, VBC -> array (16 x 16) -> 19 element lines -> switches <-- GP, GN
 PD -----------^   |                                                           |  OUTP, OUTN
                   +-> replica 1.6 uA -> VSWH <- 7 segments -- rload -- VDDA --+
```

## Results

Transistor figures are simulated in ngspice with the kit's PSP models on the extracted analog blocks
and the standard-cell netlists of the logic. Model figures come from the Python model, fed with
block simulations of the same netlists at the row's corner and mismatch sample. The datasheet gives
the figures that no row judges.

The figures of the three tables are from the sign-off in the `.ci/run` of 2026-12-26 on commit
24cd94d (fresh clone, empty HOME, eight cores). All three configurations ended SIGNOFF PASS, with
every row in CI met and every planted fault caught. signoff/pending held two items, the pin timing
rows, which run outside CI, and ci_time, because the run took longer than CI's budget (Run
times). tt is 1.2 V and 27 C, slow is ss
at 1.08 V and 0 C with rppd high, fast is ff at 1.32 V and 85 C with rppd low.
Rows over mismatch samples give the worst sample, and the column "run" names the bench.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| function_tt, function: INL over 38 codes at 1 MS/s, whole converter, nominal devices | at most 1 LSB | 0.0306 LSB | 0.0225 LSB | 0.0419 LSB | codes |
| dnl: worst DNL of 256 codes, 16 mismatch samples | at most 0.5 LSB (stretch 0.25) | 0.1448 LSB (tt sample 4; samples 0.0468 to 0.1448) | | | ramp |
| inl: worst INL of 256 codes, 16 mismatch samples | at most 1 LSB | 0.1898 LSB (tt sample 16; samples 0.0661 to 0.1898) | | | ramp |
| settle: 0x7F to 0x80 into 2 pF a side, to 1 mV | at most 400 ns | 1.288 ns | 10.67 ns | 0.6658 ns | step |
| fullscale: pin current change 0x00 to 0xFF, pin held | 11.73 to 13.77 uA | 12.77 uA | 12.76 uA | 12.84 uA | fs |
| idd: VDDA + VDDD + IREF, 0x00 and 0xFF alternating at 1 MS/s | at most 40 uA | 19.23 uA | | | power |
| walk: element error in the test walk, 1 Ohm tester | at most 0.1 LSB | 0.00093 LSB | | | walk |
| sfdr: model, 127 cycles in 4096 samples, 8 mismatch samples | at least 48 dBc (stretch 56) | 67.19 dBc (slow sample 6; samples 67.19 to 67.55) | | | model |
| model_agree: model INL against the ramp's at every code, 4 samples | at most 0.2 LSB | 0.0068 LSB (tt sample 4; samples 0.0063 to 0.0068) | | | agree |
| seq_bench: failed checks of the sequencer's cocotb bench, RTL and netlist | 0 | 0 | | | seqbench |
| seq_reset: unknown outputs after reset in Icarus | 0 | 0 | | | seqbench |
| behave_bench (project): failed checks of the behavioural model's cocotb bench | 0 | 0 (of 118,320) | | | behave |
| seq_route: violations after detailed routing | 0 | 0 | | | seqflow |
| seq_slack_slow, seq_slack_fast: worst setup or hold slack, 5 % derate | at least 0 ns | | 0.3775 ns (hold) | 0.1304 ns (hold) | seqflow |
| headroom (project): smallest VDS - VDSAT of switch, cascode and unit at 0x00 and 0xFF | at least 50 mV | 77.46 mV | 57.27 mV | 97.67 mV | op |
| glitch (project): peak excursion of the 0x7F to 0x80 step | at most 8 mV | 2.089 mV | 2.283 mV | 1.922 mV | step |
| fs_settle (project): 0x00 to 0xFF and back into 2 pF a side, to 0.5 LSB, the slower | at most 400 ns | 263.1 ns | 290.9 ns | 237.0 ns | fsstep |
| line_margin (project): element line above the cascode's need, 0x00/0xFF at 1 MS/s | at least 50 mV | | 85.82 mV | | power |
| ref_overshoot (project): output current overshoot, IREF stepped up 10 % | at most 10 % | 0.00054 % | 0.00034 % | 0.0027 % | refstep |
| code_race (project): output movement before CLK falls, D on CLK's rising edge | at most 1 mV | 0.00083 mV | | 0.0011 mV | step |
| code_hold (project): output change, D moving 0.3 ns after CLK rises | at most 1 mV | 0.0010 mV | | 0.0028 mV | step |
| fs_hold (project): full scale against the hold voltage, +-50 mV | at most 0.1 % | 0.00085 % | 0.00094 % | 0.00075 % | fs |
| walk_select (project): walk steps with the wrong switch gates | 0 | 0 | | | walk |
| walk_exit (project): elements wrong after TEST falls in the U15 step | 0 | 0 | | | walk |
| seq_spice_reset (project): sequencer outputs off the rails after reset | 0 | 0 | 0 | 0 | seqreset |
| model_dnl (project): model DNL, 8 mismatch samples | at most 0.5 LSB | 0.1554 LSB (slow sample 4; samples 0.0432 to 0.1554) | | | model |
| probe_agree (project): element currents in the ramp's run against the block simulation, 4 samples | at most 0.01 LSB | 0.00025 LSB (tt sample 3; samples 8.5e-05 to 0.00025) | | | agree |
| pd_idd (project): VDDA + VDDD with PD high, CLK at 1 MHz | at most 1 uA | 0.0815 uA | 0.0345 uA | 0.8332 uA | pd |
| pd_idd_split (project): the same, VDDA 1.32 V, VDDD 1.08 V | at most 1 uA | 0.0636 uA | | 0.6132 uA | pd |
| pd_idd_reverse (project): the same, VDDA 1.08 V, VDDD 1.32 V | at most 1 uA | 0.1121 uA | | | pd |
| pd_idda (project): VDDA alone with PD high | at most 0.5 uA | 0.0152 uA | 0.0020 uA | 0.2744 uA | pd |
| pd_idda_split (project): VDDA alone, VDDA 1.32 V, VDDD 1.08 V | at most 0.5 uA | 0.0154 uA | | 0.2672 uA | pd |
| wake (project): PD falls at 0xFF, CLK rising three times after it; output within 0.5 LSB of its settled level | at most 100 us | 28.35 us | 27.34 us | 30.75 us | wake |
| wake_overshoot (project): output's peak beyond that level during wake-up | at most 25 LSB | 1.7e-06 LSB | 1.7e-05 LSB | 9.3e-06 LSB | wake |
| vddl_rise (project): PD's fall to VDDL at 90 % of VDDD | at most 100 ns | 11.44 ns | 15.79 ns | 8.90 ns | wake |
| hold_zero (project): output from PD's fall until HOLD clears | at most 1 mV | 0.0053 mV | 0.0038 mV | 0.0211 mV | wake |
| hold_gates (project): any switch gate below VSWH until HOLD clears | at most 2 mV | 0.237 mV | 0.166 mV | 0.341 mV | wake |
| vddl_droop (project): VDDL below VDDD, 0x00/0xFF at 1 MS/s | at most 60 mV | 46.69 mV | 40.09 mV | 55.36 mV | power |

Every analog block is drawn in Magic and signed off alone in signoff/analog.toml with zero DRC
errors, an LVS match and the rows below (extracted):

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| array_area: array and switches | at most 120000 um2 | 51838 um2 (745 x 70 um) | | | drawn layout |
| unit_rout: one unit's output resistance | at least 1 GOhm | 3.455 GOhm | 3.598 GOhm | 2.533 GOhm | rout |
| replica_current: VSWH replica into a held VSWH, 1.6 uA into IREF | 1.568 to 1.632 uA | 1.607 uA | 1.605 uA | 1.620 uA | replica |
| iref_pin: IREF's pin voltage at 1.6 uA | 0.15 to 0.45 V | 0.2754 V | 0.3178 V | 0.2173 V | replica |
| load_match: each extracted load against a kit rppd of the same size | at most 0.5 % | 0 % | 0 % | 0 % | rload |
| vswh_chain: the seven segments' drop against seven loads' at 1.6 uA | at most 1 % | 3e-05 % | 3.3e-05 % | 2.7e-05 % | rload |
| gate_cross: where GP and GN cross below VSWH, both edges | 5 to 75 mV | 35.7 to 42.5 mV | 18.0 to 23.4 mV | 52.1 to 60.5 mV | drivers |
| header_ron: VDDD - VDDL over 1 mA drawn from VDDL, PD low | at most 0.8 kOhm | 0.236 kOhm | 0.520 kOhm | 0.164 kOhm | domain |
| header_off: VDDD current into VDDL held at 0 V, PD high | at most 50 nA | 0.46 nA | 0.0053 nA | 42.56 nA | domain |
| vddl_cap: VDDL's capacitance, header off | at least 15 pF | 15.67 pF | 15.28 pF | 15.96 pF | domain |
| hold_release: CLK rising edges from PD's fall until HOLD falls | exactly 2 | 2 | 2 | 2 | domain |

The whole IP is one macro, assembled in Magic from the drawn blocks and the two logic blocks that
the stock OpenROAD flow places and routes, and signed off in signoff/macro.toml with zero DRC errors,
an LVS match against the IP's netlist, its LEF abstract and these rows (drawn and extracted):

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| area (project): the macro's outline, 760.6 x 228.9 um | at most 200000 um2 (target 150000) | 174032 um2 | | | drawn layout |
| settle (project): 0x7F to 0x80 into 2 pF a side, to 1 mV, extracted macro | at most 400 ns | 1.229 ns | | | macrostep |
| glitch (project): peak excursion of that step, extracted macro | at most 8 mV | 2.217 mV | | | macrostep |

### Runs outside CI

These runs are not part of the sign-off. Each names the commit whose netlists it ran.

| run | result | made by |
|---|---|---|
| `make crossings`: each block's shortest bench at the four crossings of the ranges that the corners leave out (sweeps/crossings.toml) | every row held and every run ended normally, smallest headroom 58.2 mV (unit, ss at 1.08 V and 0 C, rppd low) | run of 2026-12-24 on commit 330a0d1, logic on the switched supply; every analog block extracted, the logic as schematics |
| `make unit-spread`: one unit source, 300 mismatch samples | sigma(I)/I 0.950 % at tt and 1.024 % at slow (mean 50.11 nA), against the 1.3 % the unit was sized for | run of 2026-12-25 on commit 0f0f8d8, array and bias extracted |
| `make walk-tester`: the walk through a 1 Ohm and a 100 Ohm tester source | element error 0.00093 and 0.080 LSB (limit 0.1 LSB), so the walk bench keeps a 1 Ohm force-and-sense tester | run of 2026-12-25 on commit 0f0f8d8, logic on the switched supply; analog blocks extracted, the register and decoder as schematics |
| `make yield`: the model's worst DNL and INL over 300 mismatch samples at tt, slow and fast | mean + 3 sigma at most 0.202 LSB DNL and 0.286 LSB INL (slow), against 0.5 and 1 LSB; all 900 samples ran through, worst single sample 0.230 LSB DNL and 0.295 LSB INL (slow) | run of 2026-12-25 on commit 330a0d1, model |
| `make pintime`: pin timing by bisection to 20 ps on the logic, domain leaf, driver row and switch row (sweeps/pintime.toml), rows d_setup (at most 5 ns), d_hold (at most 1 ns), clk_high and clk_low (at most 50 ns) | met at every corner: setup -0.02 / -0.04 / 0.02 ns, hold 0.08 / 0.10 / 0.04 ns, CLK high 0.38 / 0.72 / 0.26 ns, CLK low 0.40 / 0.72 / 0.28 ns, PD setup 4.88 / 11.2 / 2.14 ns (tt / slow / fast); 33 runs, 89 CPU-minutes, 30 minutes on three cores, so the rows stay out of CI (signoff/pending) | run of 2026-12-24 on the netlists of commit b01598e, extracted |
| `make robustness`: the transient benches (all but walk and ramp) at twelve points over the ranges (sweeps/robustness.toml) | all 96 runs ended normally and every row held at every point, VDDL droop at most 51.7 mV (design notes, "Robustness sweep") | run of 2026-12-25 on commit c4d2336, analog blocks extracted, logic as the flow's gate netlists |

### Run times

The times are the wall time of each run in the `.ci/run` on commit 34f1c86 (a clean clone, 2026-12-25),
eight single-threaded runs at a time on eight cores, with nothing else running, and "minutes set" is
each run's time-out.

| bench | level | runs | time of one run | minutes set | all runs |
|---|---|---|---|---|---|
| walk | whole IP, sequencer in Icarus, 11.25 us at 8 MHz | 1 (tt) | 19.4 min | 60 | 19.4 min |
| codes | converter, 47 us at 1 MS/s | 3 | 11.2 (tt), 11.9 (slow), 11.3 (fast) min | 40 | 34.4 min |
| ramp | analog core and driver row, 256 us | 16 samples at tt | 1.7 to 2.1 min | 10 | 29.9 min |
| power | whole IP, 6 us | 3 | 5.3 to 6.0 min | 25 | 17.1 min |
| wake | whole IP, 111 us from power-down | 3 | 3.1 to 3.4 min | 15 | 9.8 min |
| step | converter, 7.5 us | 3 | 2.5 to 2.6 min | 10 | 7.7 min |
| agree | block simulations and the ramp in one run | 4 samples at tt | 1.9 min | 10 | 7.6 min |
| fsstep | converter, 4.5 us | 3 | 1.8 to 1.9 min | 10 | 5.6 min |
| pd | whole IP, 3 us in power-down | 6 (tt, slow, fast, and split supplies) | 0.7 to 0.8 min | 10 | 4.3 min |
| seqreset | sequencer, 4 us | 3 | 1.3 to 1.6 min | 10 | 4.2 min |
| macrostep | extracted macro, 2.47 us (macro configuration) | 1 (tt) | 3.7 min | 20 | 3.7 min |
| model | block operating points and .noise | 8 samples at tt, slow and fast | 0.1 to 0.2 min | 2 | 2.8 min |
| fs | analog core, operating points | 3 | 0.3 to 0.7 min | 10 | 1.5 min |
| refstep | analog core, 45 us | 3 | 0.2 to 0.3 min | 2 | 0.7 min |
| op | analog core, operating points | 3 | 0.2 min | 10 | 0.6 min |
| behave | behavioural model, cocotb on Icarus | 1 | 0.1 min | 2 | 0.1 min |
| seqbench | cocotb on Icarus, RTL and netlist | 1 | under 0.1 min | 2 | under 0.1 min |
| seqflow | timing of the built sequencer at two corners | 1 | under 0.1 min | 6 | under 0.1 min |
| faults | vbc_high, walk_skips_u15, b3_unit_on_dummy, pd_hold_left_out, header_left_on, model_walk_swaps_b1_b2 | 6 | | | 3.2 min (wall) |

The build (with both logic blocks through the flow) took 2.1 minutes, the tests and the drawn
blocks' sign-off 2.4 minutes, the IP's row checks 20.8 minutes (set by the walk, which starts
first) and its fault checks 3.2 minutes more. The macro's sign-off ran beside the IP's and took 4.4
minutes. The whole `.ci/run` took 28.7 minutes and 166 CPU-minutes (time -v, user and system),
within the specification's 30 minutes and 180 CPU-minutes but over its targets of 25 and 150. The
same CPU time would take about 83 minutes on a 2-core machine.

On another host the `.ci/run` of commit ee1f6d4 (the same decks and netlists, a clean clone, 2026-12-25)
took 35.2 minutes and 206 CPU-minutes, over the budget: every run took about a fifth longer (walk
24.0 minutes, codes 13.7 to 15.0, ramp samples 2.1 to 2.7, the IP's rows 25.6 and its fault checks
3.6), and the step at tt took 186 s there with nothing else running. The `.ci/run` of commit
24cd94d (a clean clone, empty HOME, 2026-12-26) took 31.9 minutes and 186.5 CPU-minutes (time -v),
also over the budget. ci_time stands in signoff/pending with these figures.

## Use

`make` builds every netlist (xschem for the analog blocks, the stock OpenROAD flow for the two logic
blocks, Magic for the drawn blocks and the macro), the bench stimuli and the sequencer's Icarus image, and `make test` runs the tests of
the measurement code and the model in a virtual environment under build/. The main job is the static
transfer at typical, with its DNL, INL and plot (doc/transfer.png):

    make transfer

Its run of 2026-12-24 (nominal devices, bias, array, switches, rload and driver row extracted) gives
DNL 0.0050 LSB, INL 0.0070 LSB and an LSB of 2.0031 mV.

`make signoff` runs the sign-off, `make plots` the datasheet's plots, `make doc/layout.png
doc/blocks.png doc/macro.png` the layout pictures, `make seqbench` the sequencer's cocotb bench and
`make seqflow` the routed sequencer's timing at slow and fast (into build/flow/sequencer), and `make
latchup` the latch-up rule LU.b on the drawn blocks and the macro (Sign-off). The model
runs alone at any corner and sample, for example `signoff sim signoff/taffeta.toml model --corner
slow --samples 8`.

## Release

`make release` gathers a release in build/release/ and prints its list of files. A release holds
the macro's GDS (taffeta.gds) and LEF abstract (taffeta.lef), the netlist that the macro's LVS
matches (taffeta_lvs.spice), the gate netlists of the two routed logic blocks as the flow wrote
them (register_decoder.v and sequencer.v), the behavioural model (taffeta_model.sv), and the
datasheet with its plots under doc/. The rule stops on any view that is missing or empty. Its run
of 2026-12-24 on commit b01598e listed 16 files: these seven views, the datasheet and its eight
plots. Only a tree whose sign-off ends SIGNOFF PASS for every configuration is a release.

## Sign-off

`signoff run signoff/analog.toml` signs off the drawn analog blocks, `signoff run signoff/macro.toml`
the assembled macro (DRC, LVS against the IP's netlist, its LEF, its area and the mid-scale step on
its extracted netlist) and `signoff run signoff/taffeta.toml` the whole IP. Only a run whose last line is SIGNOFF PASS is
signed off. signoff/pending holds every row that is not met and every part of the specification that
is not built yet, and `.ci/run` prints it. Each planted fault (tests/faults) must fail the row named
for it, and in the run on commit 24cd94d every one did: vbc_high (the VBC diode drawn long) failed
headroom at slow (-7.1 mV), walk_skips_u15 seq_bench (780 failed checks), b3_unit_on_dummy model_dnl
(1.12 LSB), pd_hold_left_out (the NOR gates on VSS in place of HOLD) pd_idda_split at fast (6.25
uA), header_left_on pd_idd at fast (3.57 uA), model_walk_swaps_b1_b2 (the behavioural model's walk
with two elements swapped) behave_bench (1677 failed checks), unit_on_wrong_line the array's LVS and
crossed_element_inputs (B0 and B1 crossed between the register block and the driver row) the
macro's LVS.

The kit's KLayout deck, which the sign-off runs, flags a shape of N+ Activ under LU.b only when no
part of it comes within 20 um of a substrate tie, so the middle of a long strip tied at its ends
passes there. `make latchup` (taffeta/latchup.py) applies the rule to every part of N+ Activ
outside NWell and gives each cell's largest distance to a tie, and `.ci/run` runs it after the
tests. In the `.ci/run` of commit 24cd94d (drawn layouts) the largest distances were 13.75 um in the
bias, 18.75 um in the array and the macro, 2.30 um in the switches, 1.64 um in the domain leaf and
0.98 um in the driver row, against 20 um. rload draws no N+ Activ, so it is judged within the
macro.

The build needs signoff, ngspice (with its OSDI and XSPICE code models), xschem, Yosys (with
read_slang), Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME` (its ihp-sg13g2 platform), the IHP SG13G2 PDK under `$PDK_ROOT`, GNU make and Python 3
with the packages in requirements.txt. `.ci/run` checks for the tools, installs what is missing that
it can, builds everything from source, runs the tests and signs off every configuration in signoff/:
the drawn blocks first and alone, then the macro beside the IP.

## Files

| path | contents |
|---|---|
| xschem/ | analog blocks as schematics: bias, array, switches, latchdrv, rload |
| spice/ | hand-written netlists: inreg (with the clock gate) and decoder, whose cells the register block's flow places, the driver row (drivers), the switched-supply leaf (domain), and the analog, core, converter and taffeta levels |
| rtl/, synth/ | the sequencer in SystemVerilog, and the functional cell copy for Icarus |
| flow/ | configurations, constraints, power grid, pin placement and step scripts of the two logic blocks (sequencer, register_decoder) in the stock OpenROAD flow, and the timing script |
| layout/ | a Magic script per drawn block (array and switches, bias, rload, drivers, domain) and the macro's (taffeta), their shared procedures, the common-centroid placement table, the KLayout step that adds rppd's EXTBlock layer, the decks of the blocks' own rows and the picture script |
| benches/ | ngspice decks of every bench and their shared fixtures |
| taffeta/ | the model and its block simulations, bench stimuli, figures and measurements, plots, the sequencer's cocotb bench, the flow script, the flow-netlist conversion (flownet) and the latch-up check (latchup) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| sweeps/ | the range crossings, and the robustness points with their generator |
| tests/ | tests of the measurement code and the model, report cases (tests/cases) and the planted faults (tests/faults) |
| doc/ | datasheet, design notes, design review, the plots transfer.png and step.png (`make transfer` and `make step-plot`, runs of 2026-12-24 on the extracted blocks), spectrum.png (run of 2026-12-23), layout.png (the drawn array), macro.png (the macro as drawn) and blocks.png (bias, rload, driver row and domain leaf, as drawn) |
| .ci/ | the CI script (run) |
| Makefile, requirements.txt | build targets, and the Python packages |
