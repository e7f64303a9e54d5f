v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by xschem/draw_latchdrv.py} -300 -440 0 0 0.2 0.2 {}
T {Clock inverter 0.3/0.6u drives
only two small gates} -80 90 0 0 0.2 0.2 {}
T {Pass gate 0.3u. The decoder cell charges
the latch node in well under 100 ps
and CLKL sees little load} 220 90 0 0 0.2 0.2 {}
T {Latch inverter 0.3/0.6u drives the
keeper and both driver gates} 520 90 0 0 0.2 0.2 {}
T {Keeper at minimum width. It holds the
node while CLKL is high and gives way
in the short pass-gate overlap} 820 240 0 0 0.2 0.2 {}
T {Cross-coupled NAND pair. An output can
only fall once the other is up,
so GP and GN cross high} 1120 240 0 0 0.2 0.2 {}
T {Pull-up from the latch node 1u gives
a 0.25 ns rise into 50 fF, slow enough
that the other side starts falling first} 1120 330 0 0 0.2 0.2 {}
T {Stack 2 x 1u. The fall starts once the
other output passes Vtn, and this width puts
the crossing at 0.80 to 0.85 VDDD} 1120 420 0 0 0.2 0.2 {}
T {Cross pull-up 0.5u only holds the
output high, kept small to let go early} 1470 420 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=CLKL}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=D}
C {opin.sym} -200 -140 0 0 {name=p5 lab=GP}
C {opin.sym} -200 -100 0 0 {name=p6 lab=GN}
N 20 -230 20 -250 {lab=VDDD}
N 20 -170 20 -150 {lab=clkb}
N -20 -200 -40 -200 {lab=CLKL}
N 20 -200 40 -200 {lab=VDDD}
C {lab_pin.sym} 20 -250 1 0 {name=l25 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -150 3 0 {name=l26 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -40 -200 0 0 {name=l27 sig_type=std_logic lab=CLKL}
C {lab_pin.sym} 40 -200 2 0 {name=l28 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MCKP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=clkb}
N 20 30 20 50 {lab=VSS}
N -20 0 -40 0 {lab=CLKL}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 20 -50 1 0 {name=l34 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 50 3 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 0 0 0 {name=l36 sig_type=std_logic lab=CLKL}
C {lab_pin.sym} 40 0 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCKN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 -230 320 -250 {lab=D}
N 320 -170 320 -150 {lab=lat}
N 280 -200 260 -200 {lab=CLKL}
N 320 -200 340 -200 {lab=VDDD}
C {lab_pin.sym} 320 -250 1 0 {name=l43 sig_type=std_logic lab=D}
C {lab_pin.sym} 320 -150 3 0 {name=l44 sig_type=std_logic lab=lat}
C {lab_pin.sym} 260 -200 0 0 {name=l45 sig_type=std_logic lab=CLKL}
C {lab_pin.sym} 340 -200 2 0 {name=l46 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MTP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 320 -30 320 -50 {lab=lat}
N 320 30 320 50 {lab=D}
N 280 0 260 0 {lab=clkb}
N 320 0 340 0 {lab=VSS}
C {lab_pin.sym} 320 -50 1 0 {name=l52 sig_type=std_logic lab=lat}
C {lab_pin.sym} 320 50 3 0 {name=l53 sig_type=std_logic lab=D}
C {lab_pin.sym} 260 0 0 0 {name=l54 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 340 0 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MTN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 -230 620 -250 {lab=VDDD}
N 620 -170 620 -150 {lab=latb}
N 580 -200 560 -200 {lab=lat}
N 620 -200 640 -200 {lab=VDDD}
C {lab_pin.sym} 620 -250 1 0 {name=l61 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 620 -150 3 0 {name=l62 sig_type=std_logic lab=latb}
C {lab_pin.sym} 560 -200 0 0 {name=l63 sig_type=std_logic lab=lat}
C {lab_pin.sym} 640 -200 2 0 {name=l64 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MFP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 -30 620 -50 {lab=latb}
N 620 30 620 50 {lab=VSS}
N 580 0 560 0 {lab=lat}
N 620 0 640 0 {lab=VSS}
C {lab_pin.sym} 620 -50 1 0 {name=l70 sig_type=std_logic lab=latb}
C {lab_pin.sym} 620 50 3 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 0 0 0 {name=l72 sig_type=std_logic lab=lat}
C {lab_pin.sym} 640 0 2 0 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MFN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 -330 920 -350 {lab=VDDD}
N 920 -270 920 -250 {lab=keepp}
N 880 -300 860 -300 {lab=latb}
N 920 -300 940 -300 {lab=VDDD}
C {lab_pin.sym} 920 -350 1 0 {name=l79 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 920 -250 3 0 {name=l80 sig_type=std_logic lab=keepp}
C {lab_pin.sym} 860 -300 0 0 {name=l81 sig_type=std_logic lab=latb}
C {lab_pin.sym} 940 -300 2 0 {name=l82 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MKP1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 -180 920 -200 {lab=keepp}
N 920 -120 920 -100 {lab=lat}
N 880 -150 860 -150 {lab=clkb}
N 920 -150 940 -150 {lab=VDDD}
C {lab_pin.sym} 920 -200 1 0 {name=l88 sig_type=std_logic lab=keepp}
C {lab_pin.sym} 920 -100 3 0 {name=l89 sig_type=std_logic lab=lat}
C {lab_pin.sym} 860 -150 0 0 {name=l90 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 940 -150 2 0 {name=l91 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MKP2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 -30 920 -50 {lab=lat}
N 920 30 920 50 {lab=keepn}
N 880 0 860 0 {lab=CLKL}
N 920 0 940 0 {lab=VSS}
C {lab_pin.sym} 920 -50 1 0 {name=l97 sig_type=std_logic lab=lat}
C {lab_pin.sym} 920 50 3 0 {name=l98 sig_type=std_logic lab=keepn}
C {lab_pin.sym} 860 0 0 0 {name=l99 sig_type=std_logic lab=CLKL}
C {lab_pin.sym} 940 0 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MKN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 120 920 100 {lab=keepn}
N 920 180 920 200 {lab=VSS}
N 880 150 860 150 {lab=latb}
N 920 150 940 150 {lab=VSS}
C {lab_pin.sym} 920 100 1 0 {name=l106 sig_type=std_logic lab=keepn}
C {lab_pin.sym} 920 200 3 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 150 0 0 {name=l108 sig_type=std_logic lab=latb}
C {lab_pin.sym} 940 150 2 0 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MKN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 -330 1220 -350 {lab=VDDD}
N 1220 -270 1220 -250 {lab=GP}
N 1180 -300 1160 -300 {lab=latb}
N 1220 -300 1240 -300 {lab=VDDD}
C {lab_pin.sym} 1220 -350 1 0 {name=l115 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 -250 3 0 {name=l116 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1160 -300 0 0 {name=l117 sig_type=std_logic lab=latb}
C {lab_pin.sym} 1240 -300 2 0 {name=l118 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 -330 1520 -350 {lab=VDDD}
N 1520 -270 1520 -250 {lab=GP}
N 1480 -300 1460 -300 {lab=GN}
N 1520 -300 1540 -300 {lab=VDDD}
C {lab_pin.sym} 1520 -350 1 0 {name=l124 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1520 -250 3 0 {name=l125 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1460 -300 0 0 {name=l126 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1540 -300 2 0 {name=l127 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MPB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 -30 1220 -50 {lab=GP}
N 1220 30 1220 50 {lab=stackp}
N 1180 0 1160 0 {lab=latb}
N 1220 0 1240 0 {lab=VSS}
C {lab_pin.sym} 1220 -50 1 0 {name=l133 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1220 50 3 0 {name=l134 sig_type=std_logic lab=stackp}
C {lab_pin.sym} 1160 0 0 0 {name=l135 sig_type=std_logic lab=latb}
C {lab_pin.sym} 1240 0 2 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 120 1220 100 {lab=stackp}
N 1220 180 1220 200 {lab=VSS}
N 1180 150 1160 150 {lab=GN}
N 1220 150 1240 150 {lab=VSS}
C {lab_pin.sym} 1220 100 1 0 {name=l142 sig_type=std_logic lab=stackp}
C {lab_pin.sym} 1220 200 3 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 150 0 0 {name=l144 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1240 150 2 0 {name=l145 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MNB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 -330 1820 -350 {lab=VDDD}
N 1820 -270 1820 -250 {lab=GN}
N 1780 -300 1760 -300 {lab=lat}
N 1820 -300 1840 -300 {lab=VDDD}
C {lab_pin.sym} 1820 -350 1 0 {name=l151 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1820 -250 3 0 {name=l152 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1760 -300 0 0 {name=l153 sig_type=std_logic lab=lat}
C {lab_pin.sym} 1840 -300 2 0 {name=l154 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MQA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 -330 2120 -350 {lab=VDDD}
N 2120 -270 2120 -250 {lab=GN}
N 2080 -300 2060 -300 {lab=GP}
N 2120 -300 2140 -300 {lab=VDDD}
C {lab_pin.sym} 2120 -350 1 0 {name=l160 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2120 -250 3 0 {name=l161 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2060 -300 0 0 {name=l162 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2140 -300 2 0 {name=l163 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MQB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 -30 1820 -50 {lab=GN}
N 1820 30 1820 50 {lab=stackn}
N 1780 0 1760 0 {lab=lat}
N 1820 0 1840 0 {lab=VSS}
C {lab_pin.sym} 1820 -50 1 0 {name=l169 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1820 50 3 0 {name=l170 sig_type=std_logic lab=stackn}
C {lab_pin.sym} 1760 0 0 0 {name=l171 sig_type=std_logic lab=lat}
C {lab_pin.sym} 1840 0 2 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MRA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 120 1820 100 {lab=stackn}
N 1820 180 1820 200 {lab=VSS}
N 1780 150 1760 150 {lab=GP}
N 1820 150 1840 150 {lab=VSS}
C {lab_pin.sym} 1820 100 1 0 {name=l178 sig_type=std_logic lab=stackn}
C {lab_pin.sym} 1820 200 3 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 150 0 0 {name=l180 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1840 150 2 0 {name=l181 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MRB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
