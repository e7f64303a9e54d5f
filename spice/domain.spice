* taffeta switched logic supply: VDDL header with its decap, and the always-on cells on VDDD

.subckt domain VDDD VSS VDDL PD CLK RST_N BUSYL PD_N HOLD SEQRST_N BUSY

* PD input stage and header drive
XPDIN PD_N PD VDDD VSS sg13g2_inv_1
XSLEEP sleep PD_N VDDD VSS sg13g2_inv_2

* header
* 10 um at minimum length: 150 to 250 Ohm on over the corners, 43 nA off at ff, 85 C, 1.32 V
XMHEADER VDDL sleep VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=10

* VDDL decap
* PMOS with the gate at VSS: a fifth of an NMOS's gate current for the same area (41 nA against
* 380 nA per 100 um2 at ff, 85 C). 16 x 64 um2 is about 15 pF.
XMDECAP0 VDDL VSS VDDL VDDL sg13_lv_pmos w=8u l=8u ng=1
XMDECAP1 VDDL VSS VDDL VDDL sg13_lv_pmos w=8u l=8u ng=1
XMDECAP2 VDDL VSS VDDL VDDL sg13_lv_pmos w=8u l=8u ng=1
XMDECAP3 VDDL VSS VDDL VDDL sg13_lv_pmos w=8u l=8u ng=1
XMDECAP4 VDDL VSS VDDL VDDL sg13_lv_pmos w=8u l=8u ng=1
XMDECAP5 VDDL VSS VDDL VDDL sg13_lv_pmos w=8u l=8u ng=1
XMDECAP6 VDDL VSS VDDL VDDL sg13_lv_pmos w=8u l=8u ng=1
XMDECAP7 VDDL VSS VDDL VDDL sg13_lv_pmos w=8u l=8u ng=1
XMDECAP8 VDDL VSS VDDL VDDL sg13_lv_pmos w=8u l=8u ng=1
XMDECAP9 VDDL VSS VDDL VDDL sg13_lv_pmos w=8u l=8u ng=1
XMDECAP10 VDDL VSS VDDL VDDL sg13_lv_pmos w=8u l=8u ng=1
XMDECAP11 VDDL VSS VDDL VDDL sg13_lv_pmos w=8u l=8u ng=1
XMDECAP12 VDDL VSS VDDL VDDL sg13_lv_pmos w=8u l=8u ng=1
XMDECAP13 VDDL VSS VDDL VDDL sg13_lv_pmos w=8u l=8u ng=1
XMDECAP14 VDDL VSS VDDL VDDL sg13_lv_pmos w=8u l=8u ng=1
XMDECAP15 VDDL VSS VDDL VDDL sg13_lv_pmos w=8u l=8u ng=1

* hold: set by PD, cleared by the second rising edge of CLK after PD falls
XTIE hold_one VDDD VSS sg13g2_tiehi
XHOLD1 hold_first hold_first_n CLK hold_one PD_N VDDD VSS sg13g2_dfrbp_1
XHOLD2 hold_n HOLD CLK hold_first PD_N VDDD VSS sg13g2_dfrbp_1

* HOLD resets the sequencer and clamps BUSY, whose VDDL source floats while VDDL is off
XSEQRST SEQRST_N RST_N hold_n VDDD VSS sg13g2_and2_1
XBUSY BUSY BUSYL hold_n VDDD VSS sg13g2_and2_1

.ends domain
