* taffeta converter: the switched supply, input register and core, the part that acts while TEST is low
.subckt converter VDDA VDDD VSS IREF CLK D0 D1 D2 D3 D4 D5 D6 D7 T0 T1 T2 T3 T4 T5 T6 T7 TSEL ONEHOT OUTP OUTN PD CLKG
+ RST_N SEQRST_N BUSYL BUSY VDDL
xcore VDDA VDDD VDDL VSS IREF clkl code0 code1 code2 code3 code4 code5 code6 code7 oh OUTP OUTN PD hold core
xinreg VDDL VSS CLK D0 D1 D2 D3 D4 D5 D6 D7 T0 T1 T2 T3 T4 T5 T6 T7 TSEL ONEHOT clkl code0 code1 code2 code3 code4 code5 code6 code7 oh pd_n CLKG inreg
xdomain VDDD VSS VDDL PD CLK RST_N BUSYL pd_n hold SEQRST_N BUSY domain
* estimated wire loads on the register's outputs
cwire_code0 code0 VSS 10f
cwire_code1 code1 VSS 10f
cwire_code2 code2 VSS 10f
cwire_code3 code3 VSS 10f
cwire_code4 code4 VSS 10f
cwire_code5 code5 VSS 10f
cwire_code6 code6 VSS 10f
cwire_code7 code7 VSS 10f
cwire_oh oh VSS 10f
* estimated runs of the domain's outputs: HOLD along the driver row, PD_N to the clock gate
cwire_hold hold VSS 30f
cwire_pd_n pd_n VSS 10f
.ends converter
