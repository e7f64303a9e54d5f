* taffeta top level: sequencer, input register and core
.subckt taffeta VDDA VDDD VSS IREF CLK RST_N TEST D0 D1 D2 D3 D4 D5 D6 D7 OUTP OUTN BUSY
xcore VDDA VDDD VSS IREF clkl code0 code1 code2 code3 code4 code5 code6 code7 oh OUTP OUTN core
xinreg VDDD VSS CLK D0 D1 D2 D3 D4 D5 D6 D7 t0 t1 t2 t3 t4 t5 t6 t7 tsel onehot clkl code0 code1 code2 code3 code4 code5 code6 code7 oh inreg
xsequencer VDDD VSS CLK RST_N TEST t0 t1 t2 t3 t4 t5 t6 t7 tsel onehot BUSY sequencer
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
.ends taffeta
