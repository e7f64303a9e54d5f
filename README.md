# taffeta

taffeta is an 8-bit current-steering DAC for IHP SG13G2, built as the bias and threshold DAC of a
microcontroller's analog block. It converts at up to 1 MS/s with an LSB of 50 nA, so full scale is
12.75 uA into two 20 kOhm rppd loads tied to VDDA. The four MSBs drive fifteen unary elements of 16
unit sources through a thermometer decoder, and the four LSBs drive binary elements of 8, 4, 2 and 1
units. Each element is a group of cascoded 50 nA NMOS unit sinks steered by an NMOS differential
switch. An element that is on sinks its current from OUTP, so the differential output
V(OUTN) - V(OUTP) rises by 2 mV per code, from -255 mV at 0x00 to +255 mV at 0xFF.

Firmware writes static codes, so the design is sized for DNL and INL under mismatch first. A
production tester reads every element through the sequencer's test walk: when TEST rises, the
sequencer holds all elements off, then each binary bit and each unary element alone on OUTP, and
then steps the full code ramp. A Python model, fed with element currents, output resistances and
noise from block simulations of the same netlists, gives the SFDR of a full-scale tone and follows
the transistors' INL within 0.011 LSB.

What sets the design apart is the switch drive. The switch gates do not swing to VDDD: the
latch-drivers' output stage runs from VSWH, a rail that the bias makes as VDDA less seven
load-sized rppd segments carrying a copy of the reference current. VSWH therefore tracks the
output's low level over process, supply, temperature and sheet resistance, and the conducting
switch keeps its saturation margin with short, small switches whose gate charge barely moves the
output (a 2 mV glitch on the mid-scale step in place of the 65 mV of gates driven to VDDD).

PD (high = off) powers the converter down: the bias lets go of VBN and pulls it to VSS, the
drivers hold both switch gates at VSWH, which rises to VDDA, and a PMOS header switches off VDDL,
the supply of the logic (clock gate, register, decoder, sequencer and the drivers' latches), so
the logic's leakage stops. A few always-on cells on VDDD stay up: PD's input stage, the header's
drive, two flops that make HOLD, and the gates that HOLD forces. HOLD is high while PD is high and
until the second rising edge of CLK after PD falls. It resets the sequencer, clamps BUSY low and
holds the drivers' NOR gates, so both switches of every pair conduct and the output rests at zero
while VDDL comes back and the register takes D on the first edge. The code is not kept through
power-down. VBC is held one PMOS threshold below VDDD while PD is high, so the reference cascodes
conduct from the moment PD falls and VBN settles without overshoot.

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

Every analog block is drawn in Magic: the array of unit sources and the row of switches, the bias,
the loads with the VSWH segments (rload), the row of 19 latch-drivers and the switched-supply leaf
(domain: the VDDL header, its decap and the always-on cells). Each is signed off with zero DRC
errors and an LVS match in signoff/analog.toml, with rows on the block alone. Every transistor
figure below is simulated on their extracted netlists, with the logic (inreg, decoder, the
sequencer's synthesised netlist) as standard-cell netlists, in ngspice with the kit's PSP models.
Model figures come from the Python model (taffeta/model.py), whose element currents, output
resistances, loads and noise are block simulations of that same netlist at the row's corner and
mismatch sample. The column "run" names the bench.

Every figure is from the sign-off in the `.ci/run` of 2026-12-24 on a fresh clone with an empty
HOME, on eight cores (commit 7398ab8). Both configurations ended SIGNOFF PASS: every row of the
analog and the IP configurations was met and all five planted faults of the IP and the array's
were caught. The one item in signoff/pending is the CI time (below). tt is 1.2 V and 27 C, slow is
ss at 1.08 V and 0 C with rppd at its high extreme, fast is ff at 1.32 V and 85 C with rppd low.
Rows over mismatch samples give the worst sample.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| function_tt, function: INL over 38 codes at 1 MS/s, whole converter, nominal devices | at most 1 LSB | 0.0306 LSB | 0.0225 LSB | 0.0419 LSB | codes |
| dnl: worst DNL of 256 codes, 16 mismatch samples | at most 0.5 LSB (stretch 0.25) | 0.1448 LSB (tt sample 4; samples 0.0468 to 0.1448) | | | ramp |
| inl: worst INL of 256 codes, 16 mismatch samples | at most 1 LSB | 0.1898 LSB (tt sample 16; samples 0.0661 to 0.1898) | | | ramp |
| settle: 0x7F to 0x80 into 2 pF a side, to 1 mV | at most 400 ns | 1.289 ns | 10.71 ns | 0.6648 ns | step |
| fullscale: pin current change 0x00 to 0xFF, pin held | 11.73 to 13.77 uA | 12.77 uA | 12.76 uA | 12.84 uA | fs |
| idd: VDDA + VDDD + IREF, 0x00 and 0xFF alternating at 1 MS/s | at most 40 uA | 19.04 uA | | | power |
| walk: element error in the test walk, 1 Ohm tester | at most 0.1 LSB | 0.00094 LSB | | | walk |
| sfdr: model, 127 cycles in 4096 samples, 8 mismatch samples | at least 48 dBc (stretch 56) | 67.19 dBc (slow sample 6; samples 67.19 to 67.55) | model |
| model_agree: model INL against the ramp's at every code, 4 samples | at most 0.2 LSB | 0.0068 LSB (tt sample 4; samples 0.0062 to 0.0068) | | | agree |
| seq_bench: failed checks of the sequencer's cocotb bench, RTL and netlist | 0 | 0 | | | seqbench |
| seq_reset: unknown outputs after reset in Icarus | 0 | 0 | | | seqbench |
| seq_route: violations after detailed routing | 0 | 0 | | | seqflow |
| seq_slack_slow, seq_slack_fast: worst setup or hold slack, 5 % derate | at least 0 ns | | 0.3635 ns (hold) | 0.1255 ns (hold) | seqflow |
| headroom (project): smallest VDS - VDSAT of switch, cascode and unit at 0x00 and 0xFF | at least 50 mV | 77.46 mV | 57.27 mV | 97.67 mV | op |
| glitch (project): peak excursion of the 0x7F to 0x80 step | at most 8 mV | 2.090 mV | 2.286 mV | 1.922 mV | step |
| fs_settle (project): 0x00 to 0xFF and back into 2 pF a side, to 0.5 LSB, the slower | at most 400 ns | 263.2 ns | 290.9 ns | 237.0 ns | fsstep |
| line_margin (project): element line above the cascode's need, 0x00/0xFF at 1 MS/s | at least 50 mV | | 85.82 mV | | power |
| ref_overshoot (project): output current overshoot, IREF stepped up 10 % | at most 10 % | 0.00064 % | 0.00024 % | 0.0027 % | refstep |
| code_race (project): output movement before CLK falls, D on CLK's rising edge | at most 1 mV | 0.00084 mV | | 0.0011 mV | step |
| code_hold (project): output change, D moving 0.3 ns after CLK rises | at most 1 mV | 0.0010 mV | | 0.0028 mV | step |
| fs_hold (project): full scale against the hold voltage, +-50 mV | at most 0.1 % | 0.00085 % | 0.00094 % | 0.00075 % | fs |
| walk_select (project): walk steps with the wrong switch gates | 0 | 0 | | | walk |
| walk_exit (project): elements wrong after TEST falls in the U15 step | 0 | 0 | | | walk |
| seq_spice_reset (project): sequencer outputs off the rails after reset | 0 | 0 | 0 | 0 | seqreset |
| model_dnl (project): model DNL, 8 mismatch samples | at most 0.5 LSB | 0.1554 LSB (slow sample 4; samples 0.0432 to 0.1554) | model |
| probe_agree (project): element currents in the ramp's run against the block simulation, 4 samples | at most 0.01 LSB | 0.00025 LSB (tt sample 3; samples 8.5e-05 to 0.00025) | | | agree |
| pd_idd (project): VDDA + VDDD with PD high, CLK at 1 MHz | at most 1 uA | 0.0817 uA | 0.0353 uA | 0.8321 uA | pd |
| pd_idd_split (project): the same, VDDA 1.32 V, VDDD 1.08 V | at most 1 uA | 0.0624 uA | | 0.6134 uA | pd |
| pd_idd_reverse (project): the same, VDDA 1.08 V, VDDD 1.32 V | at most 1 uA | 0.1126 uA | | | pd |
| pd_idda (project): VDDA alone with PD high | at most 0.5 uA | 0.0152 uA | 0.0020 uA | 0.2744 uA | pd |
| pd_idda_split (project): VDDA alone, VDDA 1.32 V, VDDD 1.08 V | at most 0.5 uA | 0.0154 uA | | 0.2672 uA | pd |
| wake (project): PD falls at 0xFF, CLK rising three times after it; output within 0.5 LSB of its settled level | at most 100 us | 28.32 us | 27.07 us | 30.99 us | wake |
| wake_overshoot (project): output's peak beyond that level during wake-up | at most 25 LSB | 8.0e-06 LSB | 1.8e-05 LSB | 5.7e-06 LSB | wake |
| vddl_rise (project): PD's fall to VDDL at 90 % of VDDD | at most 100 ns | 11.07 ns | 15.40 ns | 8.54 ns | wake |
| hold_zero (project): output from PD's fall until HOLD clears | at most 1 mV | 0.0053 mV | 0.0038 mV | 0.0218 mV | wake |
| hold_gates (project): any switch gate below VSWH until HOLD clears | at most 2 mV | 0.248 mV | 0.168 mV | 0.349 mV | wake |
| vddl_droop (project): VDDL below VDDD, 0x00/0xFF at 1 MS/s | at most 60 mV | 43.53 mV | 37.40 mV | 51.66 mV | power |

The drawn blocks' own rows (signoff/analog.toml, extracted, each block alone):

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

The drawn areas are 17884 um2 for the bias (its 21 pF of MIM over its devices), 811 um2 for rload,
2378 um2 for the driver row (116 by 20.5 um at the switch row's pitch, with a VDDL well for the
latches and a VDDD well for the hold gates) and 2000 um2 for the domain leaf (45.1 by 44.4 um).
doc/blocks.png shows the bias, rload and the driver row as drawn before the switched supply.

In power-down VDDL sinks to about 10 mV. Of the 0.83 uA at fast, VDDA takes 0.27 uA (the output
stages' NMOS stacks on VSWH) and VDDD 0.56 uA: the 38 NOR gates' pull-ups, the header's 43 nA,
the always-on cells and the bias's VBC hold. The wake bench also prints VDDD's inrush peak when
VDDL comes up (2.23, 1.30 and 3.54 mA at tt, slow and fast) and HOLD's release 1.50 us after PD
falls, on CLK's second rising edge. Before the VBC drop was added, VBC held at VDDD in power-down
put 0.64 uA of gate current into the reference cascodes at fast and fed VDDA backwards when VDDD
was the higher supply (review D1 and D2). PD must be high while the supplies ramp (review D3).

The planted faults caught in that run: vbc_high (the VBC diode drawn long, schematic and layout)
by headroom at slow (-7.1 mV), walk_skips_u15 (the ramp starting one step early) by seq_bench
(780 failed checks), b3_unit_on_dummy (one B3 unit tied like the dummy) by model_dnl (1.12 LSB),
pd_hold_left_out (the drivers' NOR gates given VSS in place of HOLD, schematic and layout) by
pd_idda_split at fast (6.25 uA), header_left_on (the header's gate on VSS, schematic and layout)
by pd_idd at fast (3.11 uA) and, in the analog configuration, unit_on_wrong_line by LVS. A
missing unit keeps the model's SFDR near 54 dBc, above the 48 dBc limit, so the model's DNL
carries that fault (design notes, "A missing unit passes SFDR and agreement").

The 0x7F to 0x80 settle and glitch rows measure a 2 mV step against a 1 mV band and from the
settled value, so they show the switching charge and the step itself; fs_settle gives the
settling a user sees, set by the output pole (20 kOhm and 2 pF). The step bench also prints the
glitch impulse against a first-order step (0.051, 0.043 and 0.052 nV s at tt, slow and fast; the
datasheet gives its definition), the U8 element line's dip (0.67, 0.43 and 0.86 mV) and VSWH's
droop (4.83, 3.79 and 6.47 mV; 3.19, 2.68 and 3.66 mV before the switched supply, not traced).

The model also estimates the output noise in 500 kHz from .noise of the bias, array, switches and
loads (ngspice has no periodic noise analysis and its devices are silent in transient, so this is
an estimate from the linearised circuit at each code): 0.0169, 0.0133 and 0.0169 LSB rms at
0x00, 0x80 and 0xFF at tt, 0.0167, 0.0127 and 0.0166 at slow, 0.0173, 0.0142 and 0.0173 at fast,
against a budget of 0.05 LSB. With the drawn placement, a 1 % linear process gradient across the
array (worst of 180 directions) leaves 0.0003 LSB of INL and a 1 % centre-to-corner quadratic one
0.0148 LSB.

The static transfer at tt with nominal devices (`make transfer`, run of 2026-12-24, with the
bias, array, switches, rload and driver row extracted) gives DNL 0.0050 LSB, INL 0.0070 LSB and
an LSB of 2.0031 mV, and doc/transfer.png is its plot. doc/step.png is the 0x7F to 0x80 step at
tt (`make step-plot`, same date, every analog block extracted), which settles in 1.29 ns with a
peak excursion of 2.09 mV. doc/spectrum.png is the model's spectrum at tt, sample 1 (`make
spectrum`, run of 2026-12-23), doc/layout.png the drawn array and doc/blocks.png the drawn bias,
loads and driver row. The sequencer routes to 226 cells and 3123 um2 of cells in the stock flow.

### Range crossings, robustness, unit spread and the tester's source

The runs in this section were made before the logic moved onto the switched supply, and none was
rerun on the present netlists.

Outside CI, `make crossings` runs each block's shortest bench at the crossings that the
specification's ranges allow and the three sign-off corners leave out (sweeps/crossings.toml, run
of 2026-12-24 on commit 0e593c9, every analog block extracted):

| crossing | op headroom | step settle / glitch / race / hold | fs | refstep overshoot | seqreset |
|---|---|---|---|---|---|
| slow_cold_high: ss, 1.32 V, 0 C, rppd high | 66.1 mV (unit) | 6.21 ns / 2.28 mV / 0.0009 mV / 0.0011 mV | 12.776 uA | 0.0003 % | 0 off rail |
| fast_hot_low: ff, 1.08 V, 85 C, rppd low | 74.7 mV (switch) | 0.95 ns / 1.90 mV / 0.0010 mV / 0.0014 mV | 12.809 uA | 0.0026 % | 0 off rail |
| fast_res_high: ff, 1.08 V, 85 C, rppd high | 64.9 mV (switch) | 1.91 ns / 2.31 mV / 0.0010 mV / 0.0008 mV | 12.807 uA | 0.0029 % | 0 off rail |
| slow_res_low: ss, 1.08 V, 0 C, rppd low | 58.2 mV (unit) | 1.99 ns / 1.88 mV / 0.0009 mV / 0.0014 mV | 12.762 uA | 0.0001 % | 0 off rail |

Every row holds at every crossing and every run ended normally. The unit's margin at slow_res_low
fell from 69.6 to 58.2 mV since the bias was drawn (its mirror as eight units, design notes).

`make robustness` runs the transient benches at twelve points drawn with one fixed seed over
process (tt, ss, ff, sf, fs), VDDA and VDDD each in 1.08 to 1.32 V, 0 to 85 C and rppd at either
extreme (sweeps/robustness.toml, written by sweeps/robustness.py). It was run in parts on
2026-12-24, and not yet whole on the final netlists. On commit 0e593c9 (every analog block
extracted), power ended normally at all twelve points and pd at P1 to P3 (power-down current 0.20
to 0.39 uA, wake-up 29.4 to 30.9 us, no overshoot); the pd runs at P4 to P6 were stopped unfinished
to free the machine for CI, and P7 to P12 were not run. Step, refstep, seqreset and the full-scale
step ran at all twelve points on an earlier netlist, with the power-down plumbing but before the
bias, loads and driver row were drawn: refstep and seqreset ended normally at all 24 runs; step
stopped at P7 (fs, 1.157 and 1.099 V, 9.8 C, at 4.4996 us) and the full-scale step at P8 (tt,
1.182 V, 64.7 C, at 1.4996 us), both on IREF. That stop is a NaN inside the kit's junction model on
a diverging Newton iterate at a clock edge (design notes, "Junction NaN traced to a decoder cell").
With the step held at 0.1 ns across every clock edge both benches ended at all twelve points and
at the three corners. The codes, step, power, pd and full-scale step benches now all hold that
step; the sign-off run before it had stopped step at tt and fast, power at slow and, in the run
after, codes at slow.

`make unit-spread` runs 300 mismatch samples of one unit source of the extracted array with the
bias: sigma(I)/I is 0.997 % at tt (mean 50.13 nA) and 1.077 % at slow (mean 50.13 nA), against the
1.3 % the unit was sized for (run of 2026-12-23, with the bias still a schematic; not rerun).

`make walk-tester` runs the walk with the tester's source at 1 Ohm and at 100 Ohm: the element
error is 0.00093 LSB and 0.080 LSB (run of 2026-12-23), so a 100 Ohm source would use 80 % of the
walk row's 0.1 LSB; the bench keeps a 1 Ohm force-and-sense tester (run before the bias, loads and
driver row were drawn; not rerun).

### Run times

Each run is one single-threaded process (ngspice, or Icarus and cocotb, or the flow on two
threads for seqflow). The times are the wall time of each run in the `.ci/run` on commit 7398ab8,
eight runs at a time on eight cores:

| bench | level | runs | time of one run | minutes set | all runs |
|---|---|---|---|---|---|
| codes | converter, 47 us at 1 MS/s | 3 | 19.9 (tt), 20.0 (slow), 19.2 (fast) min | 40 | 59.2 min |
| walk | whole IP, sequencer in Icarus, 11.25 us at 8 MHz | 1 (tt) | 30.2 min | 60 | 30.2 min |
| ramp | analog core and driver row, 256 us | 16 samples at tt | 2.0 to 2.7 min | 10 | 34.6 min |
| power | whole IP, 6 us | 3 | 6.5 to 6.6 min | 25 | 19.8 min |
| step | converter, 7.5 us | 3 | 3.6 to 3.9 min | 10 | 11.3 min |
| agree | block simulations and the ramp in one run | 4 samples at tt | 2.4 to 3.0 min | 10 | 10.4 min |
| wake | whole IP, 111 us from power-down | 3 | 3.2 to 3.6 min | 15 | 10.2 min |
| pd | whole IP, 3 us in power-down | 6 (tt, slow, fast, and split supplies) | 1.4 min | 10 | 8.5 min |
| fsstep | converter, 4.5 us | 3 | 2.7 to 2.8 min | 10 | 8.3 min |
| model | block operating points and .noise | 8 samples at tt, slow and fast | 0.1 to 0.2 min | 2 | 3.2 min |
| seqreset | sequencer, 4 us | 3 | 0.7 min | 10 | 2.2 min |
| fs | analog core, operating points | 3 | 0.4 to 0.6 min | 10 | 1.5 min |
| seqflow | stock OpenROAD flow and timing at two corners | 1 | 1.3 min | 6 | 1.3 min |
| refstep | analog core, 45 us | 3 | 0.3 min | 2 | 0.9 min |
| op | analog core, operating points | 3 | 0.2 to 0.3 min | 10 | 0.7 min |
| seqbench | cocotb on Icarus, RTL and netlist | 1 | 0.1 min | 2 | 0.1 min |
| faults | vbc_high, walk_skips_u15, b3_unit_on_dummy, pd_hold_left_out, header_left_on | 5 | | | 4.7 min (wall) |

The build and tests took 3 minutes and the analog configuration's sign-off 3 minutes. The IP's
row checks took 30.4 minutes of wall time, set by the walk, which started first and ended last;
the fault checks then took 4.7 minutes. The whole `.ci/run` took 38.3 minutes and 223
CPU-minutes, over the specification's aim of 30 minutes (listed as ci_time in signoff/pending).
The power-down current deck now starts in power-down and runs three clock periods (8.5 minutes
for its six runs, against 56.9 before it was split from the wake-up). The whole-IP decks run on
KLU, which took a third of the CPU of Sparse on the power bench once VDDL was a node of its own,
and at a relative tolerance of 5e-5, which the walk and the full-scale step at slow needed on the
switched supply (design notes). On a 2-core machine the same CPU time would take about two hours.

## Use

The main job is the static transfer of the converter at typical, with its DNL and INL and a plot
of the transfer (doc/transfer.png):

    make transfer

The tests of the measurement code run with:

    make test

Both make a virtual environment under build/ from requirements.txt on first use. `make` alone
builds every netlist (xschem for the analog blocks, Yosys for the sequencer, Magic for the drawn
blocks), the bench stimuli and the sequencer's Icarus image. `make signoff` runs the whole
sign-off; `make crossings`, `make robustness`, `make unit-spread` and `make walk-tester` run the
records above, `make plots` remakes the datasheet's plots, `make doc/layout.png doc/blocks.png`
the layout pictures, `make seqbench` runs the sequencer's cocotb bench and `make seqflow` takes
the sequencer through the OpenROAD flow into build/seqflow.

The model can be run on its own at any corner and sample, for example
`signoff sim signoff/taffeta.toml model --corner slow --samples 8`; it prints the DNL, INL, SFDR,
noise and gradient figures of each sample.

## Sign-off

The project is signed off by `signoff`, a command installed on the build machine:
`signoff run signoff/analog.toml` for the drawn analog blocks and `signoff run signoff/taffeta.toml`
for the whole IP. Only a run whose last line is SIGNOFF PASS is signed off. signoff/pending holds every row
that is not met and every part of the specification that is not built yet, and `.ci/run` prints it.

The tools the project needs are signoff, ngspice (with its OSDI and XSPICE code models), xschem,
Yosys (with read_slang), Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` (its ihp-sg13g2 platform), the IHP SG13G2 PDK under
`$PDK_ROOT`, GNU make and Python 3 with the packages in requirements.txt (numpy, matplotlib,
pytest and cocotb). `.ci/run` checks for the
tools, installs what is missing that it can, builds everything from source, runs the tests and
then signs off every configuration in signoff/.

## Files

| folder | contents |
|---|---|
| xschem/ | analog blocks as drawn schematics: bias, array, switches, latchdrv, rload |
| spice/drivers.spice | the row of 19 latch-drivers, drawn as one leaf |
| spice/ | hand-written netlists: inreg (with the clock gate) and decoder of sg13g2 standard cells, the driver row, the switched-supply leaf (domain), and the analog, core, converter and taffeta levels |
| rtl/, synth/ | the sequencer in SystemVerilog, its synthesis to a SPICE netlist and the functional cell copy for Icarus |
| flow/ | the sequencer's configuration, constraints and timing script for the stock OpenROAD flow |
| layout/ | one Magic script a drawn block (array and switches, bias, rload, drivers, domain) with their shared procedures, the common-centroid placement table, the KLayout step that adds rppd's EXTBlock layer, the decks of the blocks' own rows and the picture script |
| benches/ | ngspice decks of every bench |
| taffeta/ | the model (model.py) and its block simulations (blocks.py), bench stimuli, figures and measurements, the sequencer's cocotb bench and the flow script |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| sweeps/ | the range crossings run by `make crossings`, and the robustness points of `make robustness` with their generator |
| tests/ | tests of the measurement code and the model, report cases (tests/cases) and the planted faults (tests/faults) |
| doc/ | datasheet, design notes, the design review table and plots |
