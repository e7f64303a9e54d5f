# taffeta datasheet

taffeta is an 8-bit, 4+4 segmented current-steering DAC for IHP SG13G2, with an LSB of 50 nA and a
full scale of 12.75 uA into two on-chip 20 kOhm rppd loads. Every figure here names the run that
made it and says what it was simulated on: the array of unit sources and the switches are drawn,
so their extracted netlists stand in for their schematics, and the other blocks are schematics.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA | supply | analog supply and load return, 1.08 to 1.32 V |
| VDDD | supply | digital supply, same range as VDDA |
| VSS | supply | ground |
| IREF | input | reference current, 1.6 uA into the pin |
| CLK | input | code clock, up to 1 MHz in normal operation |
| D[7:0] | input | code, synchronous to CLK |
| RST_N | input | asynchronous reset of the sequencer, active low |
| TEST | input | test mode: a rising edge starts the element walk |
| OUTP, OUTN | output | differential output, V(OUTN) - V(OUTP) = (code - 127.5) x 2 mV |
| BUSY | output | high while the walk runs |

## Operation

D is registered on CLK's rising edge and reaches the current switches on the following falling
edge, so a code written at edge n appears half a period later and holds for one period. The
output is V(OUTN) - V(OUTP). An element that is on sinks its current from OUTP, so the output rises
with the code, from -255 mV at 0x00 to +255 mV at 0xFF at 20 kOhm.

| parameter | value | condition |
|---|---|---|
| D setup to CLK rising | not characterised | the benches present D half a period before the edge |
| D hold after CLK rising | 0.3 ns | step bench, row ``code_hold`` at tt and fast |
| CLK high and low time | not characterised | codes, step and power run at 500 ns; the walk runs at 62.5 ns (8 MHz) |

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

From the sign-off in the `.ci/run` of 2026-12-23 on a fresh clone (commit 13b48cb), nominal
devices unless a sample is named; array and switches extracted, every other block schematic. tt is 1.2 V and 27 C,
slow is ss at 1.08 V and 0 C with rppd high, fast is ff at 1.32 V and 85 C with rppd low.

| parameter | tt | slow | fast | unit | bench |
|---|---|---|---|---|---|
| resolution | 8 | 8 | 8 | bit | |
| LSB of V(OUTN) - V(OUTP) | 2.0034 | 2.1907 | 1.8365 | mV | codes |
| INL, 38 codes at 1 MS/s | 0.0228 | 0.0168 | 0.0288 | LSB | codes |
| DNL, 38 codes at 1 MS/s | 0.0027 | 0.0019 | 0.0042 | LSB | codes |
| DNL, worst of 16 mismatch samples | 0.136 | | | LSB | ramp |
| INL, worst of 16 mismatch samples | 0.230 | | | LSB | ramp |
| full-scale current (pin held, 0x00 to 0xFF) | 12.774 | 12.759 | 12.863 | uA | fs |
| full-scale change for +-50 mV at the held pin | 0.00085 | 0.00094 | 0.00074 | % | fs |
| settling, 0x7F to 0x80 into 2 pF a side, to 1 mV | 0.96 | 8.45 | 0.43 | ns | step |
| peak excursion of the 0x7F to 0x80 step | 2.08 | 2.27 | 1.91 | mV | step |
| VSWH droop in that step / U8 line dip | 3.10 / 1.45 | 2.59 / 0.94 | 3.58 / 2.14 | mV | step |
| supply current at 1 MS/s, 0x00 and 0xFF alternating | 18.86 | 18.66 | | uA | power |
| of which VDDA / VDDD | 15.94 / 1.32 | 16.01 / 1.06 | | uA | power |
| element line above the cascode's need, toggling | | 77.1 | | mV | power |
| smallest VDS - VDSAT of a switch / cascode / unit | 174 / 265 / 76 | 228 / 100 / 69 | 98 / 408 / 88 | mV | op |
| output current overshoot, IREF stepped up 10 % | 0.0005 | 0.0001 | 0.0022 | % | refstep |
| output current settling after that step, to 1 % of the step | 16.7 | 15.4 | 19.7 | us | refstep |
| element error in the test walk, 1 Ohm tester | 0.00093 | | | LSB | walk |
| walk LSB from the direct probes | 50.10 | | | nA | walk |
| unit current sigma/mean, 300 samples (`make unit-spread`) | 0.997 | 1.077 | | % | unit |
| area of array and switches (drawn) | 51838 | | | um2 | layout |

At the crossings of the specification's ranges (`make crossings`, README) the smallest headroom
is 64.9 mV (a conducting switch, ff, 1.08 V, 85 C, rppd high) and every row holds.

![Static transfer, DNL and INL at tt](transfer.png)

![Layout of the array and switches](layout.png)
