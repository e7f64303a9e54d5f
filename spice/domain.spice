* taffeta switched logic supply: VDDL header with its decap, and the always-on cells on VDDD

.subckt domain VDDD VSS VDDL PD CLK RST_N BUSYL PD_N HOLD SEQRST_N BUSY

* PD input stage and header drive
XPDIN PD_N PD VDDD VSS sg13g2_inv_1
XSLEEP sleep PD_N VDDD VSS sg13g2_inv_2

* header
* 10 um at minimum length: 42.6 nA off at fast against a budget of 50 nA, and 0.16 to 0.52 kOhm
* on at 1 mA over the corners (domain bench, extracted)
XMHEADER VDDL sleep VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=10

* VDDL decap
* PMOS with the gate at VSS: a fifth of an NMOS's gate current for the same area (41 nA against
* 380 nA per 100 um2 at ff, 85 C). The model gives about 12 fF/um2 in inversion, so 20 x 64 um2
* for at least 15 pF: 15.3 pF on VDDL at slow (domain bench, extracted). 4 um long, because the
* channel (about 14 kOhm a square at tt) puts L/12W of it in series with each device, 15 Ohm for
* all 20, which the model's quasi-static channel leaves out; 8 x 8 um put 60 Ohm there.
XMDECAP0 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP1 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP2 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP3 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP4 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP5 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP6 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP7 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP8 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP9 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP10 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP11 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP12 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP13 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP14 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP15 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP16 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP17 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP18 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1
XMDECAP19 VDDL VSS VDDL VDDL sg13_lv_pmos w=16u l=4u ng=1

* hold: set by PD, cleared by the second rising edge of CLK after PD falls
XTIE hold_one VDDD VSS sg13g2_tiehi
XHOLD1 hold_first hold_first_n CLK hold_one PD_N VDDD VSS sg13g2_dfrbp_1
XHOLD2 hold_n HOLD CLK hold_first PD_N VDDD VSS sg13g2_dfrbp_1

* HOLD resets the sequencer and clamps BUSY, whose VDDL source floats while VDDL is off
XSEQRST SEQRST_N RST_N hold_n VDDD VSS sg13g2_and2_1
XBUSY BUSY BUSYL hold_n VDDD VSS sg13g2_and2_1

.ends domain
