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
T {taffeta switches: one NMOS pair per element} -400 -400 0 0 0.3 0.3 {}
T {U w 0.9u l 40u: high overdrive lifts VGS - VDSAT, ON switch VDS - vdss +34 mV at fast, +61 at tt, +68 at slow} -100 -320 0 0 0.2 0.2 {}
T {a longer l or narrower w drops the slow corner element line below the 50 mV cascode margin (now +65 mV)} -100 -300 0 0 0.2 0.2 {}
T {binary bits never go below 0.3u, because narrow devices lose VT and the B0 switch at 0.15u sat at -90 mV at fast} -100 -280 0 0 0.2 0.2 {}
T {B0 0.3u/85u, B1 0.3u/80u, B2 0.45u/50u, B3 0.6u/40u: gate area held near 25 um2 per bit} -100 -260 0 0 0.2 0.2 {}
T {gate tunnelling current moves with VDS, so a larger gate takes the B0 and B1 output resistance below 1 GOhm at fast} -100 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MP0 l=85u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=GP0}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=B0}
C {lab_pin.sym} 20 -160 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MN0 l=85u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} -20 -40 0 0 {name=l6 lab=GN0}
C {lab_pin.sym} 20 -10 0 1 {name=l7 lab=B0}
C {lab_pin.sym} 20 -40 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -160 0 0 {name=MP1 l=80u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -190 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} 140 -160 0 0 {name=l10 lab=GP1}
C {lab_pin.sym} 180 -130 0 1 {name=l11 lab=B1}
C {lab_pin.sym} 180 -160 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -40 0 0 {name=MN1 l=80u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -70 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} 140 -40 0 0 {name=l14 lab=GN1}
C {lab_pin.sym} 180 -10 0 1 {name=l15 lab=B1}
C {lab_pin.sym} 180 -40 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -160 0 0 {name=MP2 l=50u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -190 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} 300 -160 0 0 {name=l18 lab=GP2}
C {lab_pin.sym} 340 -130 0 1 {name=l19 lab=B2}
C {lab_pin.sym} 340 -160 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -40 0 0 {name=MN2 l=50u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -70 0 1 {name=l21 lab=OUTN}
C {lab_pin.sym} 300 -40 0 0 {name=l22 lab=GN2}
C {lab_pin.sym} 340 -10 0 1 {name=l23 lab=B2}
C {lab_pin.sym} 340 -40 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -160 0 0 {name=MP3 l=40u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -190 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} 460 -160 0 0 {name=l26 lab=GP3}
C {lab_pin.sym} 500 -130 0 1 {name=l27 lab=B3}
C {lab_pin.sym} 500 -160 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -40 0 0 {name=MN3 l=40u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -70 0 1 {name=l29 lab=OUTN}
C {lab_pin.sym} 460 -40 0 0 {name=l30 lab=GN3}
C {lab_pin.sym} 500 -10 0 1 {name=l31 lab=B3}
C {lab_pin.sym} 500 -40 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -160 0 0 {name=MP4 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -190 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} 620 -160 0 0 {name=l34 lab=GP4}
C {lab_pin.sym} 660 -130 0 1 {name=l35 lab=U1}
C {lab_pin.sym} 660 -160 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -40 0 0 {name=MN4 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -70 0 1 {name=l37 lab=OUTN}
C {lab_pin.sym} 620 -40 0 0 {name=l38 lab=GN4}
C {lab_pin.sym} 660 -10 0 1 {name=l39 lab=U1}
C {lab_pin.sym} 660 -40 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=MP5 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=l41 lab=OUTP}
C {lab_pin.sym} 780 -160 0 0 {name=l42 lab=GP5}
C {lab_pin.sym} 820 -130 0 1 {name=l43 lab=U2}
C {lab_pin.sym} 820 -160 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -40 0 0 {name=MN5 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l45 lab=OUTN}
C {lab_pin.sym} 780 -40 0 0 {name=l46 lab=GN5}
C {lab_pin.sym} 820 -10 0 1 {name=l47 lab=U2}
C {lab_pin.sym} 820 -40 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -160 0 0 {name=MP6 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -190 0 1 {name=l49 lab=OUTP}
C {lab_pin.sym} 940 -160 0 0 {name=l50 lab=GP6}
C {lab_pin.sym} 980 -130 0 1 {name=l51 lab=U3}
C {lab_pin.sym} 980 -160 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -40 0 0 {name=MN6 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -70 0 1 {name=l53 lab=OUTN}
C {lab_pin.sym} 940 -40 0 0 {name=l54 lab=GN6}
C {lab_pin.sym} 980 -10 0 1 {name=l55 lab=U3}
C {lab_pin.sym} 980 -40 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -160 0 0 {name=MP7 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -190 0 1 {name=l57 lab=OUTP}
C {lab_pin.sym} 1100 -160 0 0 {name=l58 lab=GP7}
C {lab_pin.sym} 1140 -130 0 1 {name=l59 lab=U4}
C {lab_pin.sym} 1140 -160 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -40 0 0 {name=MN7 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -70 0 1 {name=l61 lab=OUTN}
C {lab_pin.sym} 1100 -40 0 0 {name=l62 lab=GN7}
C {lab_pin.sym} 1140 -10 0 1 {name=l63 lab=U4}
C {lab_pin.sym} 1140 -40 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -160 0 0 {name=MP8 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -190 0 1 {name=l65 lab=OUTP}
C {lab_pin.sym} 1260 -160 0 0 {name=l66 lab=GP8}
C {lab_pin.sym} 1300 -130 0 1 {name=l67 lab=U5}
C {lab_pin.sym} 1300 -160 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -40 0 0 {name=MN8 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -70 0 1 {name=l69 lab=OUTN}
C {lab_pin.sym} 1260 -40 0 0 {name=l70 lab=GN8}
C {lab_pin.sym} 1300 -10 0 1 {name=l71 lab=U5}
C {lab_pin.sym} 1300 -40 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -160 0 0 {name=MP9 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -190 0 1 {name=l73 lab=OUTP}
C {lab_pin.sym} 1420 -160 0 0 {name=l74 lab=GP9}
C {lab_pin.sym} 1460 -130 0 1 {name=l75 lab=U6}
C {lab_pin.sym} 1460 -160 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -40 0 0 {name=MN9 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -70 0 1 {name=l77 lab=OUTN}
C {lab_pin.sym} 1420 -40 0 0 {name=l78 lab=GN9}
C {lab_pin.sym} 1460 -10 0 1 {name=l79 lab=U6}
C {lab_pin.sym} 1460 -40 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -160 0 0 {name=MP10 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -190 0 1 {name=l81 lab=OUTP}
C {lab_pin.sym} 1580 -160 0 0 {name=l82 lab=GP10}
C {lab_pin.sym} 1620 -130 0 1 {name=l83 lab=U7}
C {lab_pin.sym} 1620 -160 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -40 0 0 {name=MN10 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 1 {name=l85 lab=OUTN}
C {lab_pin.sym} 1580 -40 0 0 {name=l86 lab=GN10}
C {lab_pin.sym} 1620 -10 0 1 {name=l87 lab=U7}
C {lab_pin.sym} 1620 -40 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -160 0 0 {name=MP11 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -190 0 1 {name=l89 lab=OUTP}
C {lab_pin.sym} 1740 -160 0 0 {name=l90 lab=GP11}
C {lab_pin.sym} 1780 -130 0 1 {name=l91 lab=U8}
C {lab_pin.sym} 1780 -160 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -40 0 0 {name=MN11 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -70 0 1 {name=l93 lab=OUTN}
C {lab_pin.sym} 1740 -40 0 0 {name=l94 lab=GN11}
C {lab_pin.sym} 1780 -10 0 1 {name=l95 lab=U8}
C {lab_pin.sym} 1780 -40 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -160 0 0 {name=MP12 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -190 0 1 {name=l97 lab=OUTP}
C {lab_pin.sym} 1900 -160 0 0 {name=l98 lab=GP12}
C {lab_pin.sym} 1940 -130 0 1 {name=l99 lab=U9}
C {lab_pin.sym} 1940 -160 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -40 0 0 {name=MN12 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -70 0 1 {name=l101 lab=OUTN}
C {lab_pin.sym} 1900 -40 0 0 {name=l102 lab=GN12}
C {lab_pin.sym} 1940 -10 0 1 {name=l103 lab=U9}
C {lab_pin.sym} 1940 -40 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -160 0 0 {name=MP13 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -190 0 1 {name=l105 lab=OUTP}
C {lab_pin.sym} 2060 -160 0 0 {name=l106 lab=GP13}
C {lab_pin.sym} 2100 -130 0 1 {name=l107 lab=U10}
C {lab_pin.sym} 2100 -160 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -40 0 0 {name=MN13 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -70 0 1 {name=l109 lab=OUTN}
C {lab_pin.sym} 2060 -40 0 0 {name=l110 lab=GN13}
C {lab_pin.sym} 2100 -10 0 1 {name=l111 lab=U10}
C {lab_pin.sym} 2100 -40 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -160 0 0 {name=MP14 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -190 0 1 {name=l113 lab=OUTP}
C {lab_pin.sym} 2220 -160 0 0 {name=l114 lab=GP14}
C {lab_pin.sym} 2260 -130 0 1 {name=l115 lab=U11}
C {lab_pin.sym} 2260 -160 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -40 0 0 {name=MN14 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -70 0 1 {name=l117 lab=OUTN}
C {lab_pin.sym} 2220 -40 0 0 {name=l118 lab=GN14}
C {lab_pin.sym} 2260 -10 0 1 {name=l119 lab=U11}
C {lab_pin.sym} 2260 -40 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -160 0 0 {name=MP15 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -190 0 1 {name=l121 lab=OUTP}
C {lab_pin.sym} 2380 -160 0 0 {name=l122 lab=GP15}
C {lab_pin.sym} 2420 -130 0 1 {name=l123 lab=U12}
C {lab_pin.sym} 2420 -160 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -40 0 0 {name=MN15 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -70 0 1 {name=l125 lab=OUTN}
C {lab_pin.sym} 2380 -40 0 0 {name=l126 lab=GN15}
C {lab_pin.sym} 2420 -10 0 1 {name=l127 lab=U12}
C {lab_pin.sym} 2420 -40 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -160 0 0 {name=MP16 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -190 0 1 {name=l129 lab=OUTP}
C {lab_pin.sym} 2540 -160 0 0 {name=l130 lab=GP16}
C {lab_pin.sym} 2580 -130 0 1 {name=l131 lab=U13}
C {lab_pin.sym} 2580 -160 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -40 0 0 {name=MN16 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -70 0 1 {name=l133 lab=OUTN}
C {lab_pin.sym} 2540 -40 0 0 {name=l134 lab=GN16}
C {lab_pin.sym} 2580 -10 0 1 {name=l135 lab=U13}
C {lab_pin.sym} 2580 -40 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -160 0 0 {name=MP17 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -190 0 1 {name=l137 lab=OUTP}
C {lab_pin.sym} 2700 -160 0 0 {name=l138 lab=GP17}
C {lab_pin.sym} 2740 -130 0 1 {name=l139 lab=U14}
C {lab_pin.sym} 2740 -160 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -40 0 0 {name=MN17 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -70 0 1 {name=l141 lab=OUTN}
C {lab_pin.sym} 2700 -40 0 0 {name=l142 lab=GN17}
C {lab_pin.sym} 2740 -10 0 1 {name=l143 lab=U14}
C {lab_pin.sym} 2740 -40 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -160 0 0 {name=MP18 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -190 0 1 {name=l145 lab=OUTP}
C {lab_pin.sym} 2860 -160 0 0 {name=l146 lab=GP18}
C {lab_pin.sym} 2900 -130 0 1 {name=l147 lab=U15}
C {lab_pin.sym} 2900 -160 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -40 0 0 {name=MN18 l=40u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -70 0 1 {name=l149 lab=OUTN}
C {lab_pin.sym} 2860 -40 0 0 {name=l150 lab=GN18}
C {lab_pin.sym} 2900 -10 0 1 {name=l151 lab=U15}
C {lab_pin.sym} 2900 -40 0 1 {name=l152 lab=VSS}
T {written by xschem/draw_blocks.py} -400 -440 0 0 0.2 0.2 {}
