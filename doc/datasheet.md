# taffeta datasheet

taffeta is an 8-bit, 4+4 segmented current-steering DAC for IHP SG13G2, with an LSB of 50 nA and a
full scale of 12.75 uA into two on-chip 20 kOhm rppd loads. Every figure here names the run that
made it and is marked by its source:

| source | meaning |
|---|---|
| extracted | transistors in ngspice, with every analog block (array, switches, bias, rload, driver row, domain leaf) from its extracted netlist and the logic (inreg, decoder and sequencer) as the standard-cell netlists of their routed blocks |
| schematic | transistors or gates from schematics and netlists only |
| model | the Python model, with element currents, output resistances, loads and noise from block simulations of the extracted bias, array, switches and rload at the same corner and mismatch sample |
| routed | the logic blocks' layout from the stock OpenROAD flow, the sequencer timed with its own parasitics |
| drawn | measured on the drawn layout |

## Pins

| pin | direction | function | operating range |
|---|---|---|---|
| VDDA | supply | analog supply and load return | 1.08 to 1.32 V |
| VDDD | supply | digital supply, independent of VDDA | 1.08 to 1.32 V |
| VSS | supply | ground | |
| IREF | input | reference current, 1.6 uA into the pin | pin at 0.22 to 0.32 V (row ``iref_pin``, extracted bias, fast to slow), so the source needs at least 0.32 V of compliance; pulled to VSS while PD is high |
| CLK | input | code clock, up to 1 MHz in normal operation | VDDD levels |
| D[7:0] | input | code, synchronous to CLK | VDDD levels |
| RST_N | input | asynchronous reset of the sequencer, active low | VDDD levels |
| TEST | input | test mode: a rising edge starts the element walk | VDDD levels |
| OUTP, OUTN | output | differential output, V(OUTN) - V(OUTP) = (code - 127.5) x 2 mV | on-chip 20 kOhm loads to VDDA; each side between VDDA and VDDA - 0.283 V (full scale into the load at slow); specified into 2 pF a side, and with OUTP held at VDDA - 0.13 V by the tester in the walk |
| BUSY | output | high while the walk runs, low while HOLD is high | VDDD levels, 10 fF load in the benches |
| PD | input | power-down, high = off | VDDD levels; high while the supplies ramp up |

The logic runs on VDDL, an internal supply switched from VDDD by a PMOS header; it is not a pin.

| domain | supply | holds |
|---|---|---|
| analog | VDDA | bias, array, switches, loads, the drivers' output stages on VSWH |
| always on | VDDD | PD's input stage, the header and its drive, the two HOLD flops, the sequencer's reset gate, BUSY's clamp, the drivers' NOR gates, the bias's PD inverter and VBC hold |
| switched | VDDL | clock gate, input register, decoder, sequencer, the drivers' latches |

## Operation

D is registered on CLK's rising edge and reaches the current switches on the following falling
edge, so a code written at edge n appears half a period later and holds for one period. The
output is V(OUTN) - V(OUTP). An element that is on sinks its current from OUTP, so the output rises
with the code, from -255 mV at 0x00 to +255 mV at 0xFF at 20 kOhm.

An SoC that meets the timing below gets the code right at every corner.

| requirement | min | unit |
|---|---|---|
| D setup to CLK rising | 5 | ns |
| D hold after CLK rising | 1 | ns |
| CLK high time | 50 | ns |
| CLK low time | 50 | ns |
| PD falling to CLK's first rising edge | 100 | ns |

The circuit needs far less. The pin timing bench found each least time by bisection to 20 ps,
with every pin driven through 1 kOhm with 2 ns edges and the times taken between the driving
source's mid-swing points. A setup or hold time is the worst of all eight bits, each moving both
ways. A time counts as enough when every switch pair steers as the code says at the end of the
phase that shows it.

| least time that still gives the right code | tt | slow | fast | unit | source | bench |
|---|---|---|---|---|---|---|
| D setup to CLK rising | -0.02 | -0.04 | 0.02 | ns | extracted | pintime |
| D hold after CLK rising | 0.08 | 0.10 | 0.04 | ns | extracted | pintime |
| CLK high | 0.38 | 0.72 | 0.26 | ns | extracted | pintime |
| CLK low | 0.40 | 0.72 | 0.28 | ns | extracted | pintime |
| PD falling to CLK's first rising edge | 4.88 | 11.2 | 2.14 | ns | extracted | pintime |

The figures are from `make pintime` (run of 2026-12-24 on the netlists of commit b01598e), which
runs outside CI. A CLK pulse shorter than the 2 ns edge does not reach full swing, and the least
high and low times come out nearly equal, most likely set by where the pulse still crosses the
clock input's threshold. PD's least setup is VDDL's rise, and the 100 ns in the requirement is
the limit that VDDL's rise is held to. The step bench also holds the output still with D moving
0.3 ns after CLK rises (row ``code_hold``, tt and fast, extracted).

| supply current at 1 MS/s, 0x00 and 0xFF alternating | tt | slow | fast | unit | source | bench |
|---|---|---|---|---|---|---|
| VDDA | 15.76 | 15.68 | 15.93 | uA | extracted | power |
| VDDD (VDDL's logic through the header, and the always-on cells) | 1.87 | 1.50 | 5.31 | uA | extracted | power |
| VDDA + VDDD + IREF | 19.23 | 18.79 | 22.84 | uA | extracted | power |
| VDDL's largest drop below VDDD | 46.7 | 40.1 | 55.4 | mV | extracted | power |

## Power-down

With PD high the bias lets go of VBN and pulls it to VSS, so every unit, the VSWH replica and the
VBC branch stop, and IREF's pin is pulled to VSS (a reference source left on sinks its current
there). The header switches VDDL off, and VDDL sinks to about 10 mV, where the header's off
current meets the logic's leakage. HOLD is set at once: the drivers' NOR gates hold both switch
gates of every pair at VSWH, which rises to VDDA, so OUTP and OUTN rest at VDDA (differential
output zero), BUSY is held low and the sequencer is held in reset. The test walk needs PD low.

The code is not kept through power-down. After PD falls, VDDL is up within about 16 ns, and CLK
must give two rising edges with D valid: the register takes D on the first, and HOLD clears on
the second, when the output moves to the code. With CLK stopped after PD falls, the output rests
at mid-scale (differential zero within the switch pairs' offset, about 3 to 4 mV sigma by hand
from the kit's matching) and follows no code. PD must fall at least 100 ns before the first CLK
rising edge (see Operation).

PD must be high while the supplies ramp up, and power-up is then the wake-up below. With PD low
during the ramp, VBC starts from VSS and the output can overshoot full scale by up to 28 LSB at ss
and 0 C before it settles (review D3).

| parameter | tt | slow | fast | unit | source | bench |
|---|---|---|---|---|---|---|
| VDDA + VDDD current, PD high, CLK at 1 MHz | 0.0815 | 0.0345 | 0.8332 | uA | extracted | pd |
| of which VDDA | 0.0152 | 0.0020 | 0.2744 | uA | extracted | pd |
| same, VDDA 1.32 V and VDDD 1.08 V | 0.0636 | | 0.6132 | uA | extracted | pd |
| same, VDDA 1.08 V and VDDD 1.32 V | 0.1121 | | | uA | extracted | pd |
| VDDL in power-down | 7.4 | 7.1 | 7.8 | mV | extracted | pd |
| VDDL at 90 % of VDDD after PD falls | 11.4 | 15.8 | 8.9 | ns | extracted | wake |
| VDDD's inrush peak as VDDL comes up | 2.24 | 1.30 | 3.54 | mA | extracted | wake |
| HOLD clears after PD falls (CLK's second rising edge at 1 MHz) | 1.50 | 1.50 | 1.50 | us | extracted | wake |
| output until HOLD clears | 0.005 | 0.004 | 0.021 | mV | extracted | wake |
| wake-up: PD falls with D at 0xFF, output within 0.5 LSB of its settled level | 28.35 | 27.34 | 30.75 | us | extracted | wake |
| output's peak beyond that level during wake-up | 0.000002 | 0.000017 | 0.000009 | LSB | extracted | wake |

The figures are from the sign-off in the `.ci/run` of 2026-12-26 on commit 24cd94d. The wake-up
is mostly the reference charging VBN's gate capacitance from IREF: the output reaches half of its
settled level about 9 us after PD falls and 90 % after 16 to 17 us (wake bench, the same run). The
wake bench starts in power-down, so VDDL has fully collapsed and the inrush is the largest it can
be.

## Test mode

When TEST rises, the sequencer takes over the code after two synchroniser clocks. It holds all
elements off, then B0 to B3 alone, then U1 to U15 alone, then steps the codes 0 to 255, each step for
four clocks. The tester holds OUTP and reads the change of the pin current from the all-off step.
TSEL and ONEHOT fall within three clocks of TEST falling, and the code from D returns.

| step | T | ONEHOT | element on OUTP |
|---|---|---|---|
| 0 | 0x00 | low | none |
| 1 to 4 | 0x01, 0x02, 0x04, 0x08 | low | B0 to B3 |
| 5 to 19 | 0x10 to 0xF0 | high | U1 to U15 |
| 20 to 275 | 0x00 to 0xFF | low | the code |

## Characteristics

From the sign-off in the `.ci/run` of 2026-12-26 on a fresh clone (commit 24cd94d), whose
analog, macro and IP configurations all ended SIGNOFF PASS, nominal devices unless samples are named.
tt is 1.2 V and 27 C, slow is ss at 1.08 V and 0 C with rppd high, fast is ff at 1.32 V and 85 C
with rppd low. A figure over mismatch samples is the worst sample.

### Static and dynamic

| parameter | tt | slow | fast | unit | source | bench |
|---|---|---|---|---|---|---|
| resolution | 8 | 8 | 8 | bit | | |
| LSB of V(OUTN) - V(OUTP) | 2.0032 | 2.1906 | 1.8326 | mV | extracted | codes |
| INL, 38 codes at 1 MS/s | 0.0306 | 0.0225 | 0.0419 | LSB | extracted | codes |
| DNL, 38 codes at 1 MS/s | 0.0038 | 0.0030 | 0.0051 | LSB | extracted | codes |
| DNL, worst of 16 mismatch samples, 256 codes | 0.145 | | | LSB | extracted | ramp |
| INL, worst of 16 mismatch samples, 256 codes | 0.190 | | | LSB | extracted | ramp |
| full-scale current (pin held, 0x00 to 0xFF) | 12.773 | 12.759 | 12.836 | uA | extracted | fs |
| full-scale change for +-50 mV at the held pin | 0.00085 | 0.00094 | 0.00075 | % | extracted | fs |
| settling, 0x00 to 0xFF and 0xFF to 0x00 into 2 pF a side, to 0.5 LSB (1 mV), the slower | 263.1 | 290.9 | 237.0 | ns | extracted | fsstep |
| settling, 0x7F to 0x80 into 2 pF a side, to 1 mV | 1.29 | 10.67 | 0.67 | ns | extracted | step |
| peak excursion of the 0x7F to 0x80 step | 2.09 | 2.28 | 1.92 | mV | extracted | step |
| settling / peak excursion of that step on the whole extracted macro (macro configuration) | 1.23 / 2.22 | | | ns / mV | extracted | macrostep |
| glitch impulse of the 0x7F to 0x80 step | 0.051 | 0.043 | 0.051 | nV s | extracted | step |
| VSWH droop in that step / U8 line dip | 4.83 / 0.67 | 3.79 / 0.43 | 6.47 / 0.86 | mV | extracted | step |
| output movement before CLK falls, D on CLK's rising edge | 0.0008 | | 0.0011 | mV | extracted | step |
| element line above the cascode's need, toggling | | 85.8 | | mV | extracted | power |
| smallest VDS - VDSAT of a switch / cascode / unit | 174 / 264 / 77 | 228 / 111 / 57 | 98 / 391 / 106 | mV | extracted | op |
| output current overshoot, IREF stepped up 10 % | 0.0005 | 0.0003 | 0.0027 | % | extracted | refstep |
| output current settling after that step, to 1 % of the step | 17.0 | 15.7 | 20.1 | us | extracted | refstep |

The 0x7F to 0x80 rows measure what their definitions say, and a user should read them with the
full-scale row. The mid-scale step is 2 mV and the band 1 mV, so the output is inside the band as
soon as it passes the step's middle, a nanosecond or so after the releasing edge, while the output
pole (20 kOhm and 2 pF, 40 ns) takes about 250 ns to settle a full-scale change to 0.5 LSB. The
peak excursion is taken from the settled value from the register's edge on, so it holds the 2 mV
step itself and only about 0.1 mV beyond it. The glitch impulse is the area of the output's
departure from a first-order step: the settled step with the output pole's exponential from the
releasing edge on, its time constant fitted to the step's tail 20 to 120 ns after the edge
(35 to 46 ns over the corners), integrated in both directions to the end of the step's window.

### Model

| parameter | tt | slow | fast | unit | source | bench |
|---|---|---|---|---|---|---|
| SFDR, full-scale tone of 127 cycles in 4096 samples at 1 MS/s, worst of 8 samples | 67.31 | 67.19 | 67.32 | dBc | model | model |
| SFDR, nominal devices | 67.3 | 67.3 | 67.3 | dBc | model | model |
| DNL, worst of 8 samples | 0.145 | 0.155 | 0.126 | LSB | model | model |
| INL, worst of 8 samples | 0.155 | 0.166 | 0.132 | LSB | model | model |
| model INL against the ramp's at every code, worst of 4 samples | 0.0068 | | | LSB | model and extracted | agree |
| element currents, block simulation against the ramp's run, worst of 4 samples | 0.00025 | | | LSB | model and extracted | agree |
| output noise in 1 Hz to 500 kHz at 0x00 / 0x80 / 0xFF, estimate from .noise | 0.0169 / 0.0133 / 0.0169 | 0.0166 / 0.0127 / 0.0166 | 0.0173 / 0.0142 / 0.0173 | LSB rms | model | model |
| INL from a 1 % linear process gradient, worst direction, drawn placement | 0.0003 | | | LSB | model | model |
| INL from a 1 % centre-to-corner quadratic gradient, drawn placement | 0.0148 | | | LSB | model | model |

The noise is the output noise of the linearised circuit at each code, from ngspice's .noise of
the bias, array, switches and loads. ngspice has no periodic noise analysis, and its devices make
no noise in a transient, so the clocked circuit's noise is an estimate and the SFDR's noise floor
uses it as white noise. The nominal SFDR is the quantisation of the 8-bit tone itself.

The nominal SFDR at tt, slow and fast is from `signoff sim signoff/taffeta.toml model --corner
CORNER --samples 0` (2026-12-23); the other model figures are from the sign-off run.

### Test mode and sequencer

| parameter | value | unit | source | bench |
|---|---|---|---|---|
| element error in the test walk, 1 Ohm tester, tt | 0.00093 | LSB | extracted | walk |
| walk LSB from the direct probes, tt | 50.08 | nA | extracted | walk |
| element error with a 100 Ohm tester (`make walk-tester`, 2026-12-23, not rerun) | 0.080 | LSB | extracted | walk |
| switch gates right after TEST falls in the U15 step | 3.98 | clocks | extracted | walk |
| failed checks of the cocotb bench, RTL and gate netlist | 0 | | schematic | seqbench |
| unknown outputs after reset in Icarus | 0 | | schematic | seqbench |
| sequencer outputs off the rails after reset, at tt, slow and fast | 0 | | schematic | seqreset |
| violations after detailed routing | 0 | | routed | seqflow |
| worst slack at slow / fast Liberty corner, 5 % derate (both hold) | 0.378 / 0.130 | ns | routed | seqflow |
| sequencer cells and their area | 221 / 3065 | - / um2 | routed | seqflow |

The sequencer is constrained at 10 MHz, ten times the converter's clock.

### Mismatch, crossings and area

| parameter | tt | slow | fast | unit | source | run |
|---|---|---|---|---|---|---|
| unit current sigma/mean, 300 samples (`make unit-spread`, 2026-12-25) | 0.950 | 1.024 | | % | extracted | unit |
| smallest VDS - VDSAT, fast at 1.08 V, worst of 16 samples | | | 70.2 | mV | extracted | op, 2026-12-25 |
| area of array and switches | 51838 | | | um2 | drawn | layout |
| area of the bias (with 21 pF of MIM over it) / loads / driver row / domain leaf | 17884 / 811 / 2378 / 2000 | | | um2 | drawn | layout |

The mismatch run of the op bench (16 samples at fast with VDDA and VDDD at 1.08 V) ran on commit
8e7c110 with every analog block extracted: the smallest margin is 70.2 mV, on a switch, against
74.7 mV with nominal devices, with a sigma of 1.85 mV across samples. The unit spread is from `make unit-spread` on commit 0f0f8d8, with the array and
the bias extracted (0.997 % and 1.077 % on 2026-12-23, with the bias still a schematic).

At the crossings of the specification's ranges (`make crossings`, run of 2026-12-24 on commit
330a0d1, with the logic on the switched supply; analog blocks extracted, the register, decoder and
sequencer as schematics) every row holds:

| crossing | smallest headroom | settle / glitch | full scale |
|---|---|---|---|
| ss, 1.32 V, 0 C, rppd high | 66.1 mV (unit) | 5.86 ns / 2.28 mV | 12.776 uA |
| ff, 1.08 V, 85 C, rppd low | 74.7 mV (switch) | 0.97 ns / 1.90 mV | 12.809 uA |
| ff, 1.08 V, 85 C, rppd high | 64.9 mV (switch) | 1.82 ns / 2.31 mV | 12.807 uA |
| ss, 1.08 V, 0 C, rppd low | 58.2 mV (unit) | 1.97 ns / 1.88 mV | 12.762 uA |

### Yield

The model bench ran over 300 mismatch samples at each corner (`make yield`, run of 2026-12-25 on
commit 330a0d1), with element currents and loads from block simulations of the extracted blocks.
Each figure is the worst of the 256 codes in one sample, and the columns give its spread over the
samples.

| parameter | tt | slow | fast | unit | source |
|---|---|---|---|---|---|
| DNL, mean / sigma / mean + 3 sigma | 0.101 / 0.029 / 0.187 | 0.109 / 0.031 / 0.202 | 0.087 / 0.025 / 0.161 | LSB | model |
| INL, mean / sigma / mean + 3 sigma | 0.140 / 0.042 / 0.265 | 0.151 / 0.045 / 0.286 | 0.120 / 0.036 / 0.228 | LSB | model |
| sigma of one major carry's DNL | 0.054 | 0.058 | 0.046 | LSB | model |

At a major carry the four binary elements (15 units) turn off and one unary element of 16 units
turns on, so the step's error has a sigma of sqrt(31) times the unit's, 0.056 LSB for 1 % units.
Converters drawn from independent 1 % units give a worst DNL of 0.103 / 0.030 / 0.192 LSB (mean /
sigma / mean + 3 sigma) and a worst INL of 0.141 / 0.042 / 0.267 LSB, so the array's mismatch sets
the yield almost alone. Every sample at every corner ran through; the worst single samples were
0.230 LSB DNL and 0.295 LSB INL, both at slow.

![The model's worst DNL and INL over 300 mismatch samples a corner, model (make yield, 2026-12-25)](yield.png)

## Behavioural model

The release holds a behavioural SystemVerilog model of the macro, `taffeta_model`
(rtl/taffeta_model.sv), which gives the output as a real number so that an SoC bench can run the
converter with its own logic. It has the macro's logic pins and one real output, and leaves out the
supplies, IREF and all timing. D is registered on CLK's rising edge and reaches the output on the
falling edge. PD clears the code and holds the output at zero until CLK's second rising edge after
PD falls, and TEST runs the element walk with BUSY as on the macro. The output is computed from the
element currents and the two loads, nominal by default (50 nA units, 20 kOhm), and a bench can give
a mismatch sample as a file of 19 currents. The output reads NaN while the register holds no code,
for example when CLK has not run since power-down or D was unknown.

| port or parameter | kind | function |
|---|---|---|
| CLK, RST_N, TEST, D[7:0], PD | input | as the macro's pins |
| BUSY | output | as the macro's pin |
| VOUT | output, real | V(OUTN) - V(OUTP) in volts: 0 in power-down and under HOLD with equal loads, NaN for an unknown code |
| UNIT_CURRENT | parameter, real | unit current, 50e-9 A |
| LOAD_P, LOAD_N | parameter, real | loads on OUTP and OUTN, 20e3 Ohm each |
| CURRENT_FILE | parameter | text file of 19 element currents in amps, B0 to B3 then U1 to U15; empty for nominal elements |

The model's cocotb bench (bench `behave`, row `behave_bench`) holds it to the Python model at every
code, with nominal, mismatched and tagged element currents, and to the sequencer's RTL in every walk
step, with TEST, PD and RST_N changing in every phase: 0 failed checks of 118,320 in its run of
2026-12-24 (model).

## Layout

taffeta is one hard macro of 760.63 by 228.93 um (0.174 mm^2, drawn), assembled in Magic from the
drawn analog blocks and the two logic blocks that the stock OpenROAD flow places and routes. The
array spans the top, with the switch row, the driver row, the register block and the sequencer
stacked under its middle, and the bias, the loads and the domain leaf under its left half. Every pin is on metal at the macro's left or bottom edge. Positions are from the LEF
abstract, with the origin at the macro's lower left corner.

| pin | direction | layer | edge | position (um) |
|---|---|---|---|---|
| OUTN | output | Metal3 | left | y 158.25 to 158.75 |
| OUTP | output | Metal3 | left | y 157.25 to 157.75 |
| IREF | input | Metal3 | left | y 54.40 to 54.70 |
| VDDA | supply | Metal3 | left | y 42.40 to 42.70 |
| VSS | supply | Metal4 | left | y 40.05 to 42.05 |
| BUSY | output | Metal2 | bottom | x 281.32 to 281.58 |
| RST_N | input | Metal2 | bottom | x 285.31 to 285.57 |
| CLK | input | Metal2 | bottom | x 306.87 to 307.13 |
| PD | input | Metal2 | bottom | x 318.40 to 318.66 |
| VDDD | supply | Metal4 | bottom | x 322.50 to 323.50 |
| D0 to D7 | input | Metal2 | bottom | x 334.43 + 2.88 k to 334.69 + 2.88 k (D0 at k = 0, D7 at k = 7) |
| TEST | input | Metal2 | bottom | x 380.03 to 380.29 |

OUTP and OUTN run to the left edge on Metal3 between the array and the bias, each with a VSS
shield on its far side and VSWH on Metal4 below. VBN and VBC reach the array on Metal5, over the
array's left half and 220 um from the logic. The clock and the logic stay right of the bias and
below the driver row.

![The macro as drawn (make doc/macro.png)](macro.png)

## Plots

![Static transfer, DNL and INL at tt, nominal devices, extracted (make transfer, 2026-12-24)](transfer.png)

![The 0x7F to 0x80 step at tt, extracted (make step-plot, 2026-12-24)](step.png)

![The model's spectrum at tt, sample 1, model (make spectrum, 2026-12-23)](spectrum.png)

![Layout of the array and switches, drawn](layout.png)

![Layout of, from the left, the bias, the loads with the VSWH segments, the driver row on its VDDD and VDDL rails, and the domain leaf (VDDL's header, decap and always-on cells), drawn (make doc/blocks.png, 2026-12-24)](blocks.png)
