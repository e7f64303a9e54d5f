* the converter alone, into 2 pF a side
* The sequencer's walk clock is gated off while TEST is low and its outputs then stay at VSS, so
* they are tied low here and the sequencer is left out to halve the run time. The power bench and
* the sequencer's reset bench run it.
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 0 1k
Rt6 t6 0 1k
Rt7 t7 0 1k
Rtsel tsel 0 1k
Ronehot onehot 0 1k

Rbusyl busyl 0 1k
Rrst rst_n vddd 1k

Xdut vdda vddd 0 iref clk d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 t7 tsel onehot outp outn pd clkg
+ rst_n seqrst_n busyl busy vddl converter
Rpd pd 0 1k
