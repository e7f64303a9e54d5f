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
then steps the full code ramp.

```
 D[7:0] ------------------+
 TEST, RST_N -> sequencer -> T[7:0], TSEL, ONEHOT -> inreg -> code[7:0], onehot -> decoder -> B0..B3, U1..U15
 CLK -------------+-----------------------------------^  |                                      |
                                                         +-> CLKL ------------------> 19 x latchdrv -> GP, GN
                                                                                                 |
 IREF 1.6 uA -> bias -> VBN, VBC -> array (16 x 16) -> 19 element lines -> switches <------------+
                                                                               |  OUTP, OUTN
                                                              VDDA -> rload ---+
```

## Results

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice with the
kit's PSP models, junction areas and estimated wire loads. The run that made each figure is named
in the last column; "CI" means `signoff run signoff/taffeta.toml` in `.ci/run`.

| row | limit | figure | corner or sample | run |
|---|---|---|---|---|
| function_tt: INL over the 38-code sequence at 1 MS/s, whole converter | at most 1 LSB | 0.0060 LSB | tt | CI, codes |
| function: the same at every corner | at most 1 LSB | 0.0060 / 0.0066 / 0.028 LSB | tt / slow / fast | CI, codes |
| dnl: worst DNL, 16 mismatch samples, analog core DC sweep | at most 0.5 LSB (stretch 0.25) | 0.165 LSB | tt sample 7 | CI, ramp |
| inl: worst INL, 16 mismatch samples | at most 1 LSB | 0.205 LSB | tt sample 6 | CI, ramp |
| settle: 0x7F to 0x80 into 2 pF a side, to 1 mV | at most 400 ns | 159 / 171 / 151 ns | tt / slow / fast | CI, step |
| fullscale: pin current change 0x00 to 0xFF, pin held | 11.73 to 13.77 uA | 12.763 / 12.755 / 12.828 uA | tt / slow / fast | CI, fs |
| idd: VDDA + VDDD + IREF, 0x00 and 0xFF alternating at 1 MS/s | at most 40 uA | 20.18 uA (VDDA 14.01, VDDD 4.57) | tt | CI, power |
| walk: element error in the test walk | at most 0.1 LSB | not measured: the run stops at 1.5 us (pending) | tt | CI, walk |
| headroom (project): smallest VDS - VDSAT of switch, cascode, unit | at least 50 mV | 6.2 / 25.7 / -37.8 mV, B0 switch (pending) | tt / slow / fast | CI, op |
| code_race (project): output movement before CLK falls, D on CLK's rising edge | at most 1 mV | 0.027 / 0.024 mV | tt / fast | CI, step |
| code_hold (project): output change, D moving 0.3 ns after CLK rises | at most 1 mV | 6.5e-5 / 6.1e-5 mV | tt / fast | CI, step |
| fs_hold (project): full scale against the hold voltage, +-50 mV | at most 0.1 % | 0.0023 % | fast | CI, fs |
| walk_select (project): walk steps with the wrong switch gates | 0 | not measured: the run stops at 1.5 us (pending) | tt | CI, walk |
| seq_spice_reset (project): sequencer outputs off the rails after reset | 0 | 0 | all three | CI, seqreset |
| one unit's sigma(I)/I, 300 samples | at most 1.3 % (plan) | 1.02 % (tt), 1.10 % (slow); mean 50.12 and 50.11 nA | tt, slow | make unit-spread |

The rows sfdr, model_agree, seq_bench, seq_reset, seq_route and the sequencer's slack rows have
no bench yet; signoff/pending lists them with everything else that is not met. The static
transfer at tt with nominal devices (`make transfer`, ramp bench) gives DNL 0.0054 LSB, INL
0.0041 LSB and an LSB of 2.0016 mV; doc/transfer.png is its plot.

"CI" is the `.ci/run` of 2026-12-23 on a fresh clone, all schematic. The last line of that
sign-off was SIGNOFF OPEN: every failed item is on the pending list.

### Run times

Wall time of one run of each bench in that CI run, up to eight runs at a time on eight cores,
and the `minutes` set for it:

| bench | level | time of one run | minutes |
|---|---|---|---|
| codes | converter, 39 us at 1 MS/s | 15 to 17 min | 40 |
| power | whole IP, 22 us | 19.5 min | 30 |
| step | converter, 14 us | 5 to 5.5 min | 15 |
| walk | whole IP at 8 MHz | stops after 8 min at 1.5 us; a whole run would take about 53 min | 15 |
| seqreset | sequencer, 12.5 us | 4 min | 15 |
| ramp | analog core, 2041-point DC sweep | 0.8 to 1.1 min a sample, 16 samples | 10 |
| fs | analog core | 0.5 to 0.8 min | 10 |
| op | analog core | 0.3 min | 10 |
| unit | bias and array, one operating point a sample | 600 samples (tt and slow) in 11 min, beside another run | 5 |

The whole `.ci/run` (install, build, tests and sign-off) took 23 min 51 s on eight cores, within
the 30 minute aim only because the walk stops early; power, the longest run that completes, sets
the time.


## Use

The main job is the static transfer of the core at typical, with its DNL and INL and a plot of the
transfer (doc/transfer.png):

    make transfer

The tests of the measurement code run with:

    make test

`make` alone builds every netlist (xschem for the analog blocks, Yosys for the sequencer) and the
bench stimuli. `make signoff` runs the whole sign-off, and `make unit-spread` runs 300 mismatch
samples of one unit source at tt and slow.

## Sign-off

The project is signed off by `signoff`, a command installed on the build machine, with
`signoff run signoff/taffeta.toml`. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which holds every
row that is not met and every part of the specification that is not built yet.

The tools the project needs are signoff, ngspice, xschem, Yosys (with read_slang), the IHP SG13G2
PDK under `$PDK_ROOT`, GNU make and Python 3 with the packages in requirements.txt. `.ci/run`
checks for the tools, installs the Python packages, builds everything from source, runs the tests
and then signs off every configuration in signoff/.

## Files

| folder | contents |
|---|---|
| xschem/ | analog blocks (bias, array, switches, latchdrv, rload) and the scripts that draw them |
| spice/ | hand-written netlists: inreg and decoder of sg13g2 standard cells, and the core, converter and taffeta levels |
| rtl/, synth/ | the sequencer in SystemVerilog and its synthesis to a SPICE netlist |
| benches/ | ngspice decks of every bench |
| taffeta/ | bench stimuli and measurements (DNL, INL, settling, walk error, full scale) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the design review table and plots |
