* taffeta top level: sequencer and converter
.subckt taffeta VDDA VDDD VSS IREF CLK RST_N TEST D0 D1 D2 D3 D4 D5 D6 D7 OUTP OUTN BUSY PD
xconverter VDDA VDDD VSS IREF CLK D0 D1 D2 D3 D4 D5 D6 D7 t0 t1 t2 t3 t4 t5 t6 t7 tsel onehot OUTP OUTN PD clkg
+ RST_N seqrst_n busyl BUSY vddl converter
xsequencer vddl VSS clkg seqrst_n TEST t0 t1 t2 t3 t4 t5 t6 t7 tsel onehot busyl sequencer
* estimated wire loads from the sequencer to the register
cwire_t0 t0 VSS 10f
cwire_t1 t1 VSS 10f
cwire_t2 t2 VSS 10f
cwire_t3 t3 VSS 10f
cwire_t4 t4 VSS 10f
cwire_t5 t5 VSS 10f
cwire_t6 t6 VSS 10f
cwire_t7 t7 VSS 10f
cwire_tsel tsel VSS 10f
cwire_onehot onehot VSS 10f
.ends taffeta
