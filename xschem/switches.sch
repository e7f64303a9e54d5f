v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=OUTP}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=OUTN}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=B0}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=B1}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=B2}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=B3}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=U1}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=U2}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=U3}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=U4}
C {iopin.sym} -400 -80 0 0 {name=p12 lab=U5}
C {iopin.sym} -400 -60 0 0 {name=p13 lab=U6}
C {iopin.sym} -400 -40 0 0 {name=p14 lab=U7}
C {iopin.sym} -400 -20 0 0 {name=p15 lab=U8}
C {iopin.sym} -400 0 0 0 {name=p16 lab=U9}
C {iopin.sym} -400 20 0 0 {name=p17 lab=U10}
C {iopin.sym} -400 40 0 0 {name=p18 lab=U11}
C {iopin.sym} -400 60 0 0 {name=p19 lab=U12}
C {iopin.sym} -400 80 0 0 {name=p20 lab=U13}
C {iopin.sym} -400 100 0 0 {name=p21 lab=U14}
C {iopin.sym} -400 120 0 0 {name=p22 lab=U15}
C {iopin.sym} -400 140 0 0 {name=p23 lab=GP0}
C {iopin.sym} -400 160 0 0 {name=p24 lab=GP1}
C {iopin.sym} -400 180 0 0 {name=p25 lab=GP2}
C {iopin.sym} -400 200 0 0 {name=p26 lab=GP3}
C {iopin.sym} -400 220 0 0 {name=p27 lab=GP4}
C {iopin.sym} -400 240 0 0 {name=p28 lab=GP5}
C {iopin.sym} -400 260 0 0 {name=p29 lab=GP6}
C {iopin.sym} -400 280 0 0 {name=p30 lab=GP7}
C {iopin.sym} -400 300 0 0 {name=p31 lab=GP8}
C {iopin.sym} -400 320 0 0 {name=p32 lab=GP9}
C {iopin.sym} -400 340 0 0 {name=p33 lab=GP10}
C {iopin.sym} -400 360 0 0 {name=p34 lab=GP11}
C {iopin.sym} -400 380 0 0 {name=p35 lab=GP12}
C {iopin.sym} -400 400 0 0 {name=p36 lab=GP13}
C {iopin.sym} -400 420 0 0 {name=p37 lab=GP14}
C {iopin.sym} -400 440 0 0 {name=p38 lab=GP15}
C {iopin.sym} -400 460 0 0 {name=p39 lab=GP16}
C {iopin.sym} -400 480 0 0 {name=p40 lab=GP17}
C {iopin.sym} -400 500 0 0 {name=p41 lab=GP18}
C {iopin.sym} -400 520 0 0 {name=p42 lab=GN0}
C {iopin.sym} -400 540 0 0 {name=p43 lab=GN1}
C {iopin.sym} -400 560 0 0 {name=p44 lab=GN2}
C {iopin.sym} -400 580 0 0 {name=p45 lab=GN3}
C {iopin.sym} -400 600 0 0 {name=p46 lab=GN4}
C {iopin.sym} -400 620 0 0 {name=p47 lab=GN5}
C {iopin.sym} -400 640 0 0 {name=p48 lab=GN6}
C {iopin.sym} -400 660 0 0 {name=p49 lab=GN7}
C {iopin.sym} -400 680 0 0 {name=p50 lab=GN8}
C {iopin.sym} -400 700 0 0 {name=p51 lab=GN9}
C {iopin.sym} -400 720 0 0 {name=p52 lab=GN10}
C {iopin.sym} -400 740 0 0 {name=p53 lab=GN11}
C {iopin.sym} -400 760 0 0 {name=p54 lab=GN12}
C {iopin.sym} -400 780 0 0 {name=p55 lab=GN13}
C {iopin.sym} -400 800 0 0 {name=p56 lab=GN14}
C {iopin.sym} -400 820 0 0 {name=p57 lab=GN15}
C {iopin.sym} -400 840 0 0 {name=p58 lab=GN16}
C {iopin.sym} -400 860 0 0 {name=p59 lab=GN17}
C {iopin.sym} -400 880 0 0 {name=p60 lab=GN18}
T {taffeta switches: one NMOS pair per element, gates driven between VSS and VSWH} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MP0
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -80 0 1 {name=MN0
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -110 20 -240 {lab=OUTP}
N 60 -110 60 -200 {lab=OUTN}
N 20 -50 20 -30 {lab=B0}
N 20 -30 40 -30 {lab=B0}
N 60 -50 60 -30 {lab=B0}
N 60 -30 40 -30 {lab=B0}
N 40 -30 40 0 {lab=B0}
C {lab_pin.sym} 40 0 0 1 {name=l1 sig_type=std_logic lab=B0}
N 20 -80 40 -80 {lab=VSS}
N 60 -80 40 -80 {lab=VSS}
N 40 -80 40 -60 {lab=VSS}
C {lab_pin.sym} 40 -60 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -20 -80 -40 -80 {lab=GP0}
C {lab_pin.sym} -40 -80 0 0 {name=l3 sig_type=std_logic lab=GP0}
N 100 -80 120 -80 {lab=GN0}
C {lab_pin.sym} 120 -80 0 1 {name=l4 sig_type=std_logic lab=GN0}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -80 0 0 {name=MP1
l=5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -80 0 1 {name=MN1
l=5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 -110 260 -240 {lab=OUTP}
N 300 -110 300 -200 {lab=OUTN}
N 260 -50 260 -30 {lab=B1}
N 260 -30 280 -30 {lab=B1}
N 300 -50 300 -30 {lab=B1}
N 300 -30 280 -30 {lab=B1}
N 280 -30 280 0 {lab=B1}
C {lab_pin.sym} 280 0 0 1 {name=l5 sig_type=std_logic lab=B1}
N 260 -80 280 -80 {lab=VSS}
N 300 -80 280 -80 {lab=VSS}
N 280 -80 280 -60 {lab=VSS}
C {lab_pin.sym} 280 -60 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 220 -80 200 -80 {lab=GP1}
C {lab_pin.sym} 200 -80 0 0 {name=l7 sig_type=std_logic lab=GP1}
N 340 -80 360 -80 {lab=GN1}
C {lab_pin.sym} 360 -80 0 1 {name=l8 sig_type=std_logic lab=GN1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -80 0 0 {name=MP2
l=2.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -80 0 1 {name=MN2
l=2.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 -110 500 -240 {lab=OUTP}
N 540 -110 540 -200 {lab=OUTN}
N 500 -50 500 -30 {lab=B2}
N 500 -30 520 -30 {lab=B2}
N 540 -50 540 -30 {lab=B2}
N 540 -30 520 -30 {lab=B2}
N 520 -30 520 0 {lab=B2}
C {lab_pin.sym} 520 0 0 1 {name=l9 sig_type=std_logic lab=B2}
N 500 -80 520 -80 {lab=VSS}
N 540 -80 520 -80 {lab=VSS}
N 520 -80 520 -60 {lab=VSS}
C {lab_pin.sym} 520 -60 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 460 -80 440 -80 {lab=GP2}
C {lab_pin.sym} 440 -80 0 0 {name=l11 sig_type=std_logic lab=GP2}
N 580 -80 600 -80 {lab=GN2}
C {lab_pin.sym} 600 -80 0 1 {name=l12 sig_type=std_logic lab=GN2}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -80 0 0 {name=MP3
l=1.25u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -80 0 1 {name=MN3
l=1.25u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 -110 740 -240 {lab=OUTP}
N 780 -110 780 -200 {lab=OUTN}
N 740 -50 740 -30 {lab=B3}
N 740 -30 760 -30 {lab=B3}
N 780 -50 780 -30 {lab=B3}
N 780 -30 760 -30 {lab=B3}
N 760 -30 760 0 {lab=B3}
C {lab_pin.sym} 760 0 0 1 {name=l13 sig_type=std_logic lab=B3}
N 740 -80 760 -80 {lab=VSS}
N 780 -80 760 -80 {lab=VSS}
N 760 -80 760 -60 {lab=VSS}
C {lab_pin.sym} 760 -60 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 700 -80 680 -80 {lab=GP3}
C {lab_pin.sym} 680 -80 0 0 {name=l15 sig_type=std_logic lab=GP3}
N 820 -80 840 -80 {lab=GN3}
C {lab_pin.sym} 840 -80 0 1 {name=l16 sig_type=std_logic lab=GN3}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -80 0 0 {name=MP4
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -80 0 1 {name=MN4
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 980 -110 980 -240 {lab=OUTP}
N 1020 -110 1020 -200 {lab=OUTN}
N 980 -50 980 -30 {lab=U1}
N 980 -30 1000 -30 {lab=U1}
N 1020 -50 1020 -30 {lab=U1}
N 1020 -30 1000 -30 {lab=U1}
N 1000 -30 1000 0 {lab=U1}
C {lab_pin.sym} 1000 0 0 1 {name=l17 sig_type=std_logic lab=U1}
N 980 -80 1000 -80 {lab=VSS}
N 1020 -80 1000 -80 {lab=VSS}
N 1000 -80 1000 -60 {lab=VSS}
C {lab_pin.sym} 1000 -60 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 940 -80 920 -80 {lab=GP4}
C {lab_pin.sym} 920 -80 0 0 {name=l19 sig_type=std_logic lab=GP4}
N 1060 -80 1080 -80 {lab=GN4}
C {lab_pin.sym} 1080 -80 0 1 {name=l20 sig_type=std_logic lab=GN4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=MP5
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -80 0 1 {name=MN5
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 -110 1220 -240 {lab=OUTP}
N 1260 -110 1260 -200 {lab=OUTN}
N 1220 -50 1220 -30 {lab=U2}
N 1220 -30 1240 -30 {lab=U2}
N 1260 -50 1260 -30 {lab=U2}
N 1260 -30 1240 -30 {lab=U2}
N 1240 -30 1240 0 {lab=U2}
C {lab_pin.sym} 1240 0 0 1 {name=l21 sig_type=std_logic lab=U2}
N 1220 -80 1240 -80 {lab=VSS}
N 1260 -80 1240 -80 {lab=VSS}
N 1240 -80 1240 -60 {lab=VSS}
C {lab_pin.sym} 1240 -60 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 1180 -80 1160 -80 {lab=GP5}
C {lab_pin.sym} 1160 -80 0 0 {name=l23 sig_type=std_logic lab=GP5}
N 1300 -80 1320 -80 {lab=GN5}
C {lab_pin.sym} 1320 -80 0 1 {name=l24 sig_type=std_logic lab=GN5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -80 0 0 {name=MP6
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -80 0 1 {name=MN6
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1460 -110 1460 -240 {lab=OUTP}
N 1500 -110 1500 -200 {lab=OUTN}
N 1460 -50 1460 -30 {lab=U3}
N 1460 -30 1480 -30 {lab=U3}
N 1500 -50 1500 -30 {lab=U3}
N 1500 -30 1480 -30 {lab=U3}
N 1480 -30 1480 0 {lab=U3}
C {lab_pin.sym} 1480 0 0 1 {name=l25 sig_type=std_logic lab=U3}
N 1460 -80 1480 -80 {lab=VSS}
N 1500 -80 1480 -80 {lab=VSS}
N 1480 -80 1480 -60 {lab=VSS}
C {lab_pin.sym} 1480 -60 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 1420 -80 1400 -80 {lab=GP6}
C {lab_pin.sym} 1400 -80 0 0 {name=l27 sig_type=std_logic lab=GP6}
N 1540 -80 1560 -80 {lab=GN6}
C {lab_pin.sym} 1560 -80 0 1 {name=l28 sig_type=std_logic lab=GN6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -80 0 0 {name=MP7
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -80 0 1 {name=MN7
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1700 -110 1700 -240 {lab=OUTP}
N 1740 -110 1740 -200 {lab=OUTN}
N 1700 -50 1700 -30 {lab=U4}
N 1700 -30 1720 -30 {lab=U4}
N 1740 -50 1740 -30 {lab=U4}
N 1740 -30 1720 -30 {lab=U4}
N 1720 -30 1720 0 {lab=U4}
C {lab_pin.sym} 1720 0 0 1 {name=l29 sig_type=std_logic lab=U4}
N 1700 -80 1720 -80 {lab=VSS}
N 1740 -80 1720 -80 {lab=VSS}
N 1720 -80 1720 -60 {lab=VSS}
C {lab_pin.sym} 1720 -60 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 1660 -80 1640 -80 {lab=GP7}
C {lab_pin.sym} 1640 -80 0 0 {name=l31 sig_type=std_logic lab=GP7}
N 1780 -80 1800 -80 {lab=GN7}
C {lab_pin.sym} 1800 -80 0 1 {name=l32 sig_type=std_logic lab=GN7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -80 0 0 {name=MP8
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -80 0 1 {name=MN8
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1940 -110 1940 -240 {lab=OUTP}
N 1980 -110 1980 -200 {lab=OUTN}
N 1940 -50 1940 -30 {lab=U5}
N 1940 -30 1960 -30 {lab=U5}
N 1980 -50 1980 -30 {lab=U5}
N 1980 -30 1960 -30 {lab=U5}
N 1960 -30 1960 0 {lab=U5}
C {lab_pin.sym} 1960 0 0 1 {name=l33 sig_type=std_logic lab=U5}
N 1940 -80 1960 -80 {lab=VSS}
N 1980 -80 1960 -80 {lab=VSS}
N 1960 -80 1960 -60 {lab=VSS}
C {lab_pin.sym} 1960 -60 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1900 -80 1880 -80 {lab=GP8}
C {lab_pin.sym} 1880 -80 0 0 {name=l35 sig_type=std_logic lab=GP8}
N 2020 -80 2040 -80 {lab=GN8}
C {lab_pin.sym} 2040 -80 0 1 {name=l36 sig_type=std_logic lab=GN8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -80 0 0 {name=MP9
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -80 0 1 {name=MN9
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2180 -110 2180 -240 {lab=OUTP}
N 2220 -110 2220 -200 {lab=OUTN}
N 2180 -50 2180 -30 {lab=U6}
N 2180 -30 2200 -30 {lab=U6}
N 2220 -50 2220 -30 {lab=U6}
N 2220 -30 2200 -30 {lab=U6}
N 2200 -30 2200 0 {lab=U6}
C {lab_pin.sym} 2200 0 0 1 {name=l37 sig_type=std_logic lab=U6}
N 2180 -80 2200 -80 {lab=VSS}
N 2220 -80 2200 -80 {lab=VSS}
N 2200 -80 2200 -60 {lab=VSS}
C {lab_pin.sym} 2200 -60 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 2140 -80 2120 -80 {lab=GP9}
C {lab_pin.sym} 2120 -80 0 0 {name=l39 sig_type=std_logic lab=GP9}
N 2260 -80 2280 -80 {lab=GN9}
C {lab_pin.sym} 2280 -80 0 1 {name=l40 sig_type=std_logic lab=GN9}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -80 0 0 {name=MP10
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -80 0 1 {name=MN10
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2420 -110 2420 -240 {lab=OUTP}
N 2460 -110 2460 -200 {lab=OUTN}
N 2420 -50 2420 -30 {lab=U7}
N 2420 -30 2440 -30 {lab=U7}
N 2460 -50 2460 -30 {lab=U7}
N 2460 -30 2440 -30 {lab=U7}
N 2440 -30 2440 0 {lab=U7}
C {lab_pin.sym} 2440 0 0 1 {name=l41 sig_type=std_logic lab=U7}
N 2420 -80 2440 -80 {lab=VSS}
N 2460 -80 2440 -80 {lab=VSS}
N 2440 -80 2440 -60 {lab=VSS}
C {lab_pin.sym} 2440 -60 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 2380 -80 2360 -80 {lab=GP10}
C {lab_pin.sym} 2360 -80 0 0 {name=l43 sig_type=std_logic lab=GP10}
N 2500 -80 2520 -80 {lab=GN10}
C {lab_pin.sym} 2520 -80 0 1 {name=l44 sig_type=std_logic lab=GN10}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -80 0 0 {name=MP11
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -80 0 1 {name=MN11
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2660 -110 2660 -240 {lab=OUTP}
N 2700 -110 2700 -200 {lab=OUTN}
N 2660 -50 2660 -30 {lab=U8}
N 2660 -30 2680 -30 {lab=U8}
N 2700 -50 2700 -30 {lab=U8}
N 2700 -30 2680 -30 {lab=U8}
N 2680 -30 2680 0 {lab=U8}
C {lab_pin.sym} 2680 0 0 1 {name=l45 sig_type=std_logic lab=U8}
N 2660 -80 2680 -80 {lab=VSS}
N 2700 -80 2680 -80 {lab=VSS}
N 2680 -80 2680 -60 {lab=VSS}
C {lab_pin.sym} 2680 -60 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 2620 -80 2600 -80 {lab=GP11}
C {lab_pin.sym} 2600 -80 0 0 {name=l47 sig_type=std_logic lab=GP11}
N 2740 -80 2760 -80 {lab=GN11}
C {lab_pin.sym} 2760 -80 0 1 {name=l48 sig_type=std_logic lab=GN11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -80 0 0 {name=MP12
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -80 0 1 {name=MN12
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2900 -110 2900 -240 {lab=OUTP}
N 2940 -110 2940 -200 {lab=OUTN}
N 2900 -50 2900 -30 {lab=U9}
N 2900 -30 2920 -30 {lab=U9}
N 2940 -50 2940 -30 {lab=U9}
N 2940 -30 2920 -30 {lab=U9}
N 2920 -30 2920 0 {lab=U9}
C {lab_pin.sym} 2920 0 0 1 {name=l49 sig_type=std_logic lab=U9}
N 2900 -80 2920 -80 {lab=VSS}
N 2940 -80 2920 -80 {lab=VSS}
N 2920 -80 2920 -60 {lab=VSS}
C {lab_pin.sym} 2920 -60 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 2860 -80 2840 -80 {lab=GP12}
C {lab_pin.sym} 2840 -80 0 0 {name=l51 sig_type=std_logic lab=GP12}
N 2980 -80 3000 -80 {lab=GN12}
C {lab_pin.sym} 3000 -80 0 1 {name=l52 sig_type=std_logic lab=GN12}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -80 0 0 {name=MP13
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -80 0 1 {name=MN13
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3140 -110 3140 -240 {lab=OUTP}
N 3180 -110 3180 -200 {lab=OUTN}
N 3140 -50 3140 -30 {lab=U10}
N 3140 -30 3160 -30 {lab=U10}
N 3180 -50 3180 -30 {lab=U10}
N 3180 -30 3160 -30 {lab=U10}
N 3160 -30 3160 0 {lab=U10}
C {lab_pin.sym} 3160 0 0 1 {name=l53 sig_type=std_logic lab=U10}
N 3140 -80 3160 -80 {lab=VSS}
N 3180 -80 3160 -80 {lab=VSS}
N 3160 -80 3160 -60 {lab=VSS}
C {lab_pin.sym} 3160 -60 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 3100 -80 3080 -80 {lab=GP13}
C {lab_pin.sym} 3080 -80 0 0 {name=l55 sig_type=std_logic lab=GP13}
N 3220 -80 3240 -80 {lab=GN13}
C {lab_pin.sym} 3240 -80 0 1 {name=l56 sig_type=std_logic lab=GN13}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -80 0 0 {name=MP14
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 -80 0 1 {name=MN14
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3380 -110 3380 -240 {lab=OUTP}
N 3420 -110 3420 -200 {lab=OUTN}
N 3380 -50 3380 -30 {lab=U11}
N 3380 -30 3400 -30 {lab=U11}
N 3420 -50 3420 -30 {lab=U11}
N 3420 -30 3400 -30 {lab=U11}
N 3400 -30 3400 0 {lab=U11}
C {lab_pin.sym} 3400 0 0 1 {name=l57 sig_type=std_logic lab=U11}
N 3380 -80 3400 -80 {lab=VSS}
N 3420 -80 3400 -80 {lab=VSS}
N 3400 -80 3400 -60 {lab=VSS}
C {lab_pin.sym} 3400 -60 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 3340 -80 3320 -80 {lab=GP14}
C {lab_pin.sym} 3320 -80 0 0 {name=l59 sig_type=std_logic lab=GP14}
N 3460 -80 3480 -80 {lab=GN14}
C {lab_pin.sym} 3480 -80 0 1 {name=l60 sig_type=std_logic lab=GN14}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -80 0 0 {name=MP15
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 -80 0 1 {name=MN15
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3620 -110 3620 -240 {lab=OUTP}
N 3660 -110 3660 -200 {lab=OUTN}
N 3620 -50 3620 -30 {lab=U12}
N 3620 -30 3640 -30 {lab=U12}
N 3660 -50 3660 -30 {lab=U12}
N 3660 -30 3640 -30 {lab=U12}
N 3640 -30 3640 0 {lab=U12}
C {lab_pin.sym} 3640 0 0 1 {name=l61 sig_type=std_logic lab=U12}
N 3620 -80 3640 -80 {lab=VSS}
N 3660 -80 3640 -80 {lab=VSS}
N 3640 -80 3640 -60 {lab=VSS}
C {lab_pin.sym} 3640 -60 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 3580 -80 3560 -80 {lab=GP15}
C {lab_pin.sym} 3560 -80 0 0 {name=l63 sig_type=std_logic lab=GP15}
N 3700 -80 3720 -80 {lab=GN15}
C {lab_pin.sym} 3720 -80 0 1 {name=l64 sig_type=std_logic lab=GN15}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 -80 0 0 {name=MP16
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 -80 0 1 {name=MN16
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3860 -110 3860 -240 {lab=OUTP}
N 3900 -110 3900 -200 {lab=OUTN}
N 3860 -50 3860 -30 {lab=U13}
N 3860 -30 3880 -30 {lab=U13}
N 3900 -50 3900 -30 {lab=U13}
N 3900 -30 3880 -30 {lab=U13}
N 3880 -30 3880 0 {lab=U13}
C {lab_pin.sym} 3880 0 0 1 {name=l65 sig_type=std_logic lab=U13}
N 3860 -80 3880 -80 {lab=VSS}
N 3900 -80 3880 -80 {lab=VSS}
N 3880 -80 3880 -60 {lab=VSS}
C {lab_pin.sym} 3880 -60 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 3820 -80 3800 -80 {lab=GP16}
C {lab_pin.sym} 3800 -80 0 0 {name=l67 sig_type=std_logic lab=GP16}
N 3940 -80 3960 -80 {lab=GN16}
C {lab_pin.sym} 3960 -80 0 1 {name=l68 sig_type=std_logic lab=GN16}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 -80 0 0 {name=MP17
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 -80 0 1 {name=MN17
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4100 -110 4100 -240 {lab=OUTP}
N 4140 -110 4140 -200 {lab=OUTN}
N 4100 -50 4100 -30 {lab=U14}
N 4100 -30 4120 -30 {lab=U14}
N 4140 -50 4140 -30 {lab=U14}
N 4140 -30 4120 -30 {lab=U14}
N 4120 -30 4120 0 {lab=U14}
C {lab_pin.sym} 4120 0 0 1 {name=l69 sig_type=std_logic lab=U14}
N 4100 -80 4120 -80 {lab=VSS}
N 4140 -80 4120 -80 {lab=VSS}
N 4120 -80 4120 -60 {lab=VSS}
C {lab_pin.sym} 4120 -60 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 4060 -80 4040 -80 {lab=GP17}
C {lab_pin.sym} 4040 -80 0 0 {name=l71 sig_type=std_logic lab=GP17}
N 4180 -80 4200 -80 {lab=GN17}
C {lab_pin.sym} 4200 -80 0 1 {name=l72 sig_type=std_logic lab=GN17}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 -80 0 0 {name=MP18
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -80 0 1 {name=MN18
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4340 -110 4340 -240 {lab=OUTP}
N 4380 -110 4380 -200 {lab=OUTN}
N 4340 -50 4340 -30 {lab=U15}
N 4340 -30 4360 -30 {lab=U15}
N 4380 -50 4380 -30 {lab=U15}
N 4380 -30 4360 -30 {lab=U15}
N 4360 -30 4360 0 {lab=U15}
C {lab_pin.sym} 4360 0 0 1 {name=l73 sig_type=std_logic lab=U15}
N 4340 -80 4360 -80 {lab=VSS}
N 4380 -80 4360 -80 {lab=VSS}
N 4360 -80 4360 -60 {lab=VSS}
C {lab_pin.sym} 4360 -60 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 4300 -80 4280 -80 {lab=GP18}
C {lab_pin.sym} 4280 -80 0 0 {name=l75 sig_type=std_logic lab=GP18}
N 4420 -80 4440 -80 {lab=GN18}
C {lab_pin.sym} 4440 -80 0 1 {name=l76 sig_type=std_logic lab=GN18}
N 20 -240 260 -240 {lab=OUTP}
N 60 -200 300 -200 {lab=OUTN}
N 260 -240 500 -240 {lab=OUTP}
N 300 -200 540 -200 {lab=OUTN}
N 500 -240 740 -240 {lab=OUTP}
N 540 -200 780 -200 {lab=OUTN}
N 740 -240 980 -240 {lab=OUTP}
N 780 -200 1020 -200 {lab=OUTN}
N 980 -240 1220 -240 {lab=OUTP}
N 1020 -200 1260 -200 {lab=OUTN}
N 1220 -240 1460 -240 {lab=OUTP}
N 1260 -200 1500 -200 {lab=OUTN}
N 1460 -240 1700 -240 {lab=OUTP}
N 1500 -200 1740 -200 {lab=OUTN}
N 1700 -240 1940 -240 {lab=OUTP}
N 1740 -200 1980 -200 {lab=OUTN}
N 1940 -240 2180 -240 {lab=OUTP}
N 1980 -200 2220 -200 {lab=OUTN}
N 2180 -240 2420 -240 {lab=OUTP}
N 2220 -200 2460 -200 {lab=OUTN}
N 2420 -240 2660 -240 {lab=OUTP}
N 2460 -200 2700 -200 {lab=OUTN}
N 2660 -240 2900 -240 {lab=OUTP}
N 2700 -200 2940 -200 {lab=OUTN}
N 2900 -240 3140 -240 {lab=OUTP}
N 2940 -200 3180 -200 {lab=OUTN}
N 3140 -240 3380 -240 {lab=OUTP}
N 3180 -200 3420 -200 {lab=OUTN}
N 3380 -240 3620 -240 {lab=OUTP}
N 3420 -200 3660 -200 {lab=OUTN}
N 3620 -240 3860 -240 {lab=OUTP}
N 3660 -200 3900 -200 {lab=OUTN}
N 3860 -240 4100 -240 {lab=OUTP}
N 3900 -200 4140 -200 {lab=OUTN}
N 4100 -240 4340 -240 {lab=OUTP}
N 4140 -200 4380 -200 {lab=OUTN}
N -40 -240 20 -240 {lab=OUTP}
C {lab_pin.sym} -40 -240 0 0 {name=l77 sig_type=std_logic lab=OUTP}
N 60 -200 40 -200 {lab=OUTN}
C {lab_pin.sym} 40 -200 0 0 {name=l78 sig_type=std_logic lab=OUTN}
T {Weak to moderate inversion at VGS 0.27 to 0.44 V, so each line sits one VGS below VSWH} 0 60 0 0 0.2 0.2 {}
T {and the on switch keeps VDS - VDSAT of about 75 mV at fast and 1.08 V (headroom row).} 0 82 0 0 0.2 0.2 {}
T {Unary w 1u l 1u: 1 um2 of gate, so a switching pair moves only a few fC into the outputs.} 0 104 0 0 0.2 0.2 {}
T {The 0.3u binary devices show a larger VDSAT in the model (0.175 V against 0.149 V for 1 um} 0 126 0 0 0.2 0.2 {}
T {at fast), so their W/L falls faster than the weight: B3 0.5u/1.25u, B2 0.3u/2.5u,} 0 148 0 0 0.2 0.2 {}
T {B1 0.3u/5u, B0 0.3u/10u keep every line within 20 mV of the unary lines at slow and fast.} 0 170 0 0 0.2 0.2 {}
