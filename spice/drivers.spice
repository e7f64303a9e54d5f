* taffeta driver row: the 19 latch-drivers, B0 B1 B2 B3 U1 to U15
.subckt drivers VDDD VDDL VSS VSWH CLKL D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 HOLD
xlatch0 VDDD VDDL VSS VSWH CLKL D0 GP0 GN0 HOLD latchdrv
xlatch1 VDDD VDDL VSS VSWH CLKL D1 GP1 GN1 HOLD latchdrv
xlatch2 VDDD VDDL VSS VSWH CLKL D2 GP2 GN2 HOLD latchdrv
xlatch3 VDDD VDDL VSS VSWH CLKL D3 GP3 GN3 HOLD latchdrv
xlatch4 VDDD VDDL VSS VSWH CLKL D4 GP4 GN4 HOLD latchdrv
xlatch5 VDDD VDDL VSS VSWH CLKL D5 GP5 GN5 HOLD latchdrv
xlatch6 VDDD VDDL VSS VSWH CLKL D6 GP6 GN6 HOLD latchdrv
xlatch7 VDDD VDDL VSS VSWH CLKL D7 GP7 GN7 HOLD latchdrv
xlatch8 VDDD VDDL VSS VSWH CLKL D8 GP8 GN8 HOLD latchdrv
xlatch9 VDDD VDDL VSS VSWH CLKL D9 GP9 GN9 HOLD latchdrv
xlatch10 VDDD VDDL VSS VSWH CLKL D10 GP10 GN10 HOLD latchdrv
xlatch11 VDDD VDDL VSS VSWH CLKL D11 GP11 GN11 HOLD latchdrv
xlatch12 VDDD VDDL VSS VSWH CLKL D12 GP12 GN12 HOLD latchdrv
xlatch13 VDDD VDDL VSS VSWH CLKL D13 GP13 GN13 HOLD latchdrv
xlatch14 VDDD VDDL VSS VSWH CLKL D14 GP14 GN14 HOLD latchdrv
xlatch15 VDDD VDDL VSS VSWH CLKL D15 GP15 GN15 HOLD latchdrv
xlatch16 VDDD VDDL VSS VSWH CLKL D16 GP16 GN16 HOLD latchdrv
xlatch17 VDDD VDDL VSS VSWH CLKL D17 GP17 GN17 HOLD latchdrv
xlatch18 VDDD VDDL VSS VSWH CLKL D18 GP18 GN18 HOLD latchdrv
.ends drivers
