# taffeta datasheet

taffeta is an 8-bit, 4+4 segmented current-steering DAC for IHP SG13G2, with an LSB of 50 nA and a
full scale of 12.75 uA into two on-chip 20 kOhm rppd loads. Every figure here comes from the
schematic (no block is drawn yet) and names the run that made it.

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
| CLK high and low time | not characterised | codes, step and power run at 500 ns; the walk at 62.5 ns stops in the simulator at 1.5 us |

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

From the sign-off run of 2026-12-23 (`.ci/run`, schematic, nominal devices unless a sample is
named); tt is 1.2 V and 27 C, slow is ss at 1.08 V and 0 C, fast is ff at 1.32 V and 85 C.

| parameter | tt | slow | fast | unit | bench |
|---|---|---|---|---|---|
| resolution | 8 | 8 | 8 | bit | |
| LSB of V(OUTN) - V(OUTP) | 2.0016 | 2.1898 | 1.8311 | mV | codes |
| full-scale current (pin held, 0x00 to 0xFF) | 12.763 | 12.755 | 12.828 | uA | fs |
| full-scale change for +-50 mV at the held pin | 0.00056 | 0.00043 | 0.0023 | % | fs |
| INL, 38 codes at 1 MS/s | 0.0060 | 0.0066 | 0.028 | LSB | codes |
| DNL, 38 codes at 1 MS/s | 0.0061 | 0.0043 | 0.030 | LSB | codes |
| DNL, worst of 16 mismatch samples | 0.165 | | | LSB | ramp |
| INL, worst of 16 mismatch samples | 0.205 | | | LSB | ramp |
| unit current sigma/mean, 300 samples (`make unit-spread`, not the sign-off run) | 1.02 | 1.10 | | % | unit |
| settling, 0x7F to 0x80 into 2 pF a side, to 1 mV | 159 | 171 | 151 | ns | step |
| supply current at 1 MS/s, 0x00 and 0xFF alternating | 20.18 | | | uA | power |
| of which VDDA / VDDD | 14.01 / 4.57 | | | uA | power |
| smallest VDS - VDSAT of a conducting switch (B0) | 6.2 | 25.7 | -37.8 | mV | op |
| smallest VDS - VDSAT of a cascode / a unit | 163 / 74 | 65 / 68 | 210 / 83 | mV | op |

The switch headroom is below the project's 50 mV at every corner and negative at fast, where the
B0 switch leaves saturation at 0xFF; INL at fast is still 0.028 LSB. The element walk on
transistors has no figure yet (its run stops in the simulator), see the pending list.

![Static transfer, DNL and INL at tt](transfer.png)
