v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -330 0 0 {name=p9 lab=VDDL}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VSWH}
C {ipin.sym} -400 -200 0 0 {name=p4 lab=CLKL}
C {ipin.sym} -400 -170 0 0 {name=p5 lab=D}
C {opin.sym} -300 -130 0 0 {name=p6 lab=GP}
C {opin.sym} -300 -100 0 0 {name=p7 lab=GN}
T {taffeta latch-driver: latch on VDDL, hold gates on VDDD, output stage on VSWH} -400 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MCKP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MCKN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -230 20 -320 {lab=VDDL}
N 20 110 20 200 {lab=VSS}
N 20 -170 20 -60 {lab=clkb}
N 20 -60 20 50 {lab=clkb}
N 20 -60 80 -60 {lab=clkb}
C {lab_pin.sym} 80 -60 0 1 {name=l1 sig_type=std_logic lab=clkb}
N -20 -200 -40 -200 {lab=CLKL}
N -40 -200 -40 -60 {lab=CLKL}
N -40 -60 -40 80 {lab=CLKL}
N -40 80 -20 80 {lab=CLKL}
N -60 -60 -40 -60 {lab=CLKL}
C {lab_pin.sym} -60 -60 0 0 {name=l2 sig_type=std_logic lab=CLKL}
N 20 -200 50 -200 {lab=VDDL}
C {lab_pin.sym} 50 -200 0 1 {name=l3 sig_type=std_logic lab=VDDL}
N 20 80 50 80 {lab=VSS}
C {lab_pin.sym} 50 80 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {Clock inverter 0.3/0.6u drives
only two small gates} -60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MTP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -60 0 1 {name=MTN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 -90 500 -90 {lab=D}
N 320 -30 500 -30 {lab=lat}
N 320 -90 320 -130 {lab=D}
C {lab_pin.sym} 320 -130 0 0 {name=l5 sig_type=std_logic lab=D}
N 280 -60 260 -60 {lab=CLKL}
C {lab_pin.sym} 260 -60 0 0 {name=l6 sig_type=std_logic lab=CLKL}
N 540 -60 560 -60 {lab=clkb}
C {lab_pin.sym} 560 -60 0 1 {name=l7 sig_type=std_logic lab=clkb}
N 320 -60 350 -60 {lab=VDDL}
C {lab_pin.sym} 350 -60 0 1 {name=l8 sig_type=std_logic lab=VDDL}
N 500 -60 470 -60 {lab=VSS}
C {lab_pin.sym} 470 -60 0 0 {name=l9 sig_type=std_logic lab=VSS}
N 500 -30 500 10 {lab=lat}
C {lab_pin.sym} 500 10 0 1 {name=l10 sig_type=std_logic lab=lat}
T {Pass gate 0.3u. The decoder cell charges
the latch node in well under 100 ps
and CLKL sees little load} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -200 0 0 {name=MFP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 80 0 0 {name=MFN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 780 -230 780 -320 {lab=VDDL}
N 780 110 780 200 {lab=VSS}
N 780 -170 780 -60 {lab=latb}
N 780 -60 780 50 {lab=latb}
N 780 -60 840 -60 {lab=latb}
C {lab_pin.sym} 840 -60 0 1 {name=l11 sig_type=std_logic lab=latb}
N 740 -200 720 -200 {lab=lat}
N 720 -200 720 -60 {lab=lat}
N 720 -60 720 80 {lab=lat}
N 720 80 740 80 {lab=lat}
N 700 -60 720 -60 {lab=lat}
C {lab_pin.sym} 700 -60 0 0 {name=l12 sig_type=std_logic lab=lat}
N 780 -200 810 -200 {lab=VDDL}
C {lab_pin.sym} 810 -200 0 1 {name=l13 sig_type=std_logic lab=VDDL}
N 780 80 810 80 {lab=VSS}
C {lab_pin.sym} 810 80 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {Latch inverter 0.3/0.6u drives the
keeper and the output stage gates} 700 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -230 0 0 {name=MKP1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -130 0 0 {name=MKP2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 10 0 0 {name=MKN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 110 0 0 {name=MKN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1080 -260 1080 -320 {lab=VDDL}
N 1080 -200 1080 -160 {lab=keepp}
C {lab_pin.sym} 1080 -200 0 0 {name=l15 sig_type=std_logic lab=keepp}
N 1080 -100 1080 -60 {lab=lat}
N 1080 -60 1080 -20 {lab=lat}
N 1080 40 1080 80 {lab=keepn}
C {lab_pin.sym} 1080 40 0 0 {name=l16 sig_type=std_logic lab=keepn}
N 1080 140 1080 200 {lab=VSS}
N 1080 -60 1140 -60 {lab=lat}
C {lab_pin.sym} 1140 -60 0 1 {name=l17 sig_type=std_logic lab=lat}
N 1040 -230 1020 -230 {lab=latb}
C {lab_pin.sym} 1020 -230 0 0 {name=l18 sig_type=std_logic lab=latb}
N 1040 -130 1020 -130 {lab=clkb}
C {lab_pin.sym} 1020 -130 0 0 {name=l19 sig_type=std_logic lab=clkb}
N 1040 10 1020 10 {lab=CLKL}
C {lab_pin.sym} 1020 10 0 0 {name=l20 sig_type=std_logic lab=CLKL}
N 1040 110 1020 110 {lab=latb}
C {lab_pin.sym} 1020 110 0 0 {name=l21 sig_type=std_logic lab=latb}
N 1080 -230 1110 -230 {lab=VDDL}
C {lab_pin.sym} 1110 -230 0 1 {name=l22 sig_type=std_logic lab=VDDL}
N 1080 -130 1110 -130 {lab=VDDL}
C {lab_pin.sym} 1110 -130 0 1 {name=l23 sig_type=std_logic lab=VDDL}
N 1080 10 1110 10 {lab=VSS}
C {lab_pin.sym} 1110 10 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 1080 110 1110 110 {lab=VSS}
C {lab_pin.sym} 1110 110 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {Keeper at minimum width. It holds the
node while CLKL is high and gives way
in the short pass-gate overlap} 1000 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -200 0 0 {name=MPA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -200 0 0 {name=MPB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 10 0 0 {name=MNA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 110 0 0 {name=MNB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1380 -230 1380 -360 {lab=VSWH}
N 1580 -230 1580 -360 {lab=VSWH}
N 1380 -170 1380 -100 {lab=GP}
N 1580 -170 1580 -100 {lab=GP}
N 1380 -100 1580 -100 {lab=GP}
N 1380 -100 1380 -20 {lab=GP}
N 1580 -100 1640 -100 {lab=GP}
C {lab_pin.sym} 1640 -100 0 1 {name=l26 sig_type=std_logic lab=GP}
N 1380 40 1380 80 {lab=stackp}
C {lab_pin.sym} 1380 40 0 1 {name=l27 sig_type=std_logic lab=stackp}
N 1380 140 1380 200 {lab=VSS}
N 1340 -200 1320 -200 {lab=drvp}
C {lab_pin.sym} 1320 -200 0 0 {name=l28 sig_type=std_logic lab=drvp}
N 1540 -200 1520 -200 {lab=GN}
C {lab_pin.sym} 1520 -200 0 0 {name=l29 sig_type=std_logic lab=GN}
N 1340 10 1320 10 {lab=drvp}
C {lab_pin.sym} 1320 10 0 0 {name=l30 sig_type=std_logic lab=drvp}
N 1340 110 1320 110 {lab=GN}
C {lab_pin.sym} 1320 110 0 0 {name=l31 sig_type=std_logic lab=GN}
N 1380 -200 1410 -200 {lab=VSWH}
C {lab_pin.sym} 1410 -200 0 1 {name=l32 sig_type=std_logic lab=VSWH}
N 1580 -200 1610 -200 {lab=VSWH}
C {lab_pin.sym} 1610 -200 0 1 {name=l33 sig_type=std_logic lab=VSWH}
N 1380 10 1410 10 {lab=VSS}
C {lab_pin.sym} 1410 10 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1380 110 1410 110 {lab=VSS}
C {lab_pin.sym} 1410 110 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -200 0 0 {name=MQA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -200 0 0 {name=MQB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 10 0 0 {name=MRA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 110 0 0 {name=MRB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1780 -230 1780 -360 {lab=VSWH}
N 1980 -230 1980 -360 {lab=VSWH}
N 1780 -170 1780 -100 {lab=GN}
N 1980 -170 1980 -100 {lab=GN}
N 1780 -100 1980 -100 {lab=GN}
N 1780 -100 1780 -20 {lab=GN}
N 1980 -100 2040 -100 {lab=GN}
C {lab_pin.sym} 2040 -100 0 1 {name=l36 sig_type=std_logic lab=GN}
N 1780 40 1780 80 {lab=stackn}
C {lab_pin.sym} 1780 40 0 1 {name=l37 sig_type=std_logic lab=stackn}
N 1780 140 1780 200 {lab=VSS}
N 1740 -200 1720 -200 {lab=drvn}
C {lab_pin.sym} 1720 -200 0 0 {name=l38 sig_type=std_logic lab=drvn}
N 1940 -200 1920 -200 {lab=GP}
C {lab_pin.sym} 1920 -200 0 0 {name=l39 sig_type=std_logic lab=GP}
N 1740 10 1720 10 {lab=drvn}
C {lab_pin.sym} 1720 10 0 0 {name=l40 sig_type=std_logic lab=drvn}
N 1740 110 1720 110 {lab=GP}
C {lab_pin.sym} 1720 110 0 0 {name=l41 sig_type=std_logic lab=GP}
N 1780 -200 1810 -200 {lab=VSWH}
C {lab_pin.sym} 1810 -200 0 1 {name=l42 sig_type=std_logic lab=VSWH}
N 1980 -200 2010 -200 {lab=VSWH}
C {lab_pin.sym} 2010 -200 0 1 {name=l43 sig_type=std_logic lab=VSWH}
N 1780 10 1810 10 {lab=VSS}
C {lab_pin.sym} 1810 10 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 1780 110 1810 110 {lab=VSS}
C {lab_pin.sym} 1810 110 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {Cross-coupled NAND pair on VSWH, so GP and GN swing from VSS to VSWH and an output} 1300 240 0 0 0.2 0.2 {}
T {can only fall once the other is up. PMOS wells sit at VSWH.} 1300 262 0 0 0.2 0.2 {}
T {Pull-up 1u from the gate NORs: the rising output settles in 0.1 to 0.35 ns into} 1300 284 0 0 0.2 0.2 {}
T {about 20 fF. The NOR outputs reach VDDD, above VSWH, so the PMOS are fully off.} 1300 306 0 0 0.2 0.2 {}
T {NMOS stack 2 x 0.3u falls three times slower than the rise, so the outputs cross} 1300 328 0 0 0.2 0.2 {}
T {20 to 60 mV below VSWH over the corners (drivers bench), where both switches still conduct.} 1300 350 0 0 0.2 0.2 {}
T {Cross pull-up 0.5u only holds the output high.} 1300 372 0 0 0.2 0.2 {}
N 20 -320 780 -320 {lab=VDDL}
N 780 -320 1080 -320 {lab=VDDL}
N -20 -320 20 -320 {lab=VDDL}
C {lab_pin.sym} -20 -320 0 0 {name=l46 sig_type=std_logic lab=VDDL}
N 20 200 780 200 {lab=VSS}
N 780 200 1080 200 {lab=VSS}
N 1080 200 1380 200 {lab=VSS}
N 1380 200 1780 200 {lab=VSS}
N -20 200 20 200 {lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 1380 -360 1580 -360 {lab=VSWH}
N 1580 -360 1780 -360 {lab=VSWH}
N 1780 -360 1980 -360 {lab=VSWH}
N 1340 -360 1380 -360 {lab=VSWH}
C {lab_pin.sym} 1340 -360 0 0 {name=l48 sig_type=std_logic lab=VSWH}
C {ipin.sym} -400 -140 0 0 {name=p8 lab=HOLD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=MGP1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -730 0 1 {name=l60 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 620 -670 0 1 {name=l61 sig_type=std_logic lab=ngp}
C {lab_pin.sym} 580 -700 0 0 {name=l62 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 620 -700 0 1 {name=l63 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -580 0 0 {name=MGP2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -610 0 1 {name=l64 sig_type=std_logic lab=ngp}
C {lab_pin.sym} 620 -550 0 1 {name=l65 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 580 -580 0 0 {name=l66 sig_type=std_logic lab=lat}
C {lab_pin.sym} 620 -580 0 1 {name=l67 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -580 0 0 {name=MGN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -610 0 1 {name=l68 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 820 -550 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -580 0 0 {name=l70 sig_type=std_logic lab=lat}
C {lab_pin.sym} 820 -580 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -580 0 0 {name=MGN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -610 0 1 {name=l72 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 1020 -550 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -580 0 0 {name=l74 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1020 -580 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -700 0 0 {name=MHP1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -730 0 1 {name=l76 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1320 -670 0 1 {name=l77 sig_type=std_logic lab=nhp}
C {lab_pin.sym} 1280 -700 0 0 {name=l78 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1320 -700 0 1 {name=l79 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -580 0 0 {name=MHP2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -610 0 1 {name=l80 sig_type=std_logic lab=nhp}
C {lab_pin.sym} 1320 -550 0 1 {name=l81 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 1280 -580 0 0 {name=l82 sig_type=std_logic lab=latb}
C {lab_pin.sym} 1320 -580 0 1 {name=l83 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -580 0 0 {name=MHN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -610 0 1 {name=l84 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 1520 -550 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -580 0 0 {name=l86 sig_type=std_logic lab=latb}
C {lab_pin.sym} 1520 -580 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -580 0 0 {name=MHN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -610 0 1 {name=l88 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 1720 -550 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -580 0 0 {name=l90 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1720 -580 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {Hold NORs on VDDD: with HOLD high both output-stage inputs are held low, so GP = GN = VSWH,
whatever the latch on VDDL shows while VDDL is off or coming up, and no PMOS on VSWH has its
gate at VDDD, which would leak when VDDA is above VDDD.
Series PMOS 1.2u each match the 0.6u inverter they replace; the GN side now sees one
gate more than the GP side, the mirror of the old skew.} 600 -860 0 0 0.2 0.2 {}
