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

RESULTS_TABLE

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
