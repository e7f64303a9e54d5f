v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VBN}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=VBC}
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
T {taffeta array: 255 cascoded unit sinks plus one dummy, placed as a 16 x 16 grid} -400 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MC[0:254] l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l1 lab=B0,2*B1,4*B2,8*B3,16*U1,16*U2,16*U3,16*U4,16*U5,16*U6,16*U7,16*U8,16*U9,16*U10,16*U11,16*U12,16*U13,16*U14,16*U15}
C {lab_pin.sym} -20 -180 0 0 {name=l2 lab=VBC}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=TAIL[0:254]}
C {lab_pin.sym} 20 -180 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MS[0:254] l=40u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=TAIL[0:254]}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 20 -50 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=VSS}
T {cascode w 1u l 4u: short for headroom, unit output resistance stays above 1 GOhm} 60 -200 0 0 0.2 0.2 {}
T {sink w 1u l 40u: sigma(I)/I about 1.0 % at 50 nA} 60 -90 0 0 0.2 0.2 {}
T {instance k feeds element line k of the drain list (B0 gets 1 unit, B1 2, B2 4, B3 8, U1 to U15 16 each)} -100 0 0 0 0.2 0.2 {}
T {every unit is its own instance, never m, so each draws its own mismatch} -100 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MCDUMMY l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -20 120 0 0 {name=l10 lab=VBC}
C {lab_pin.sym} 20 150 0 1 {name=l11 lab=TAIL_DUMMY}
C {lab_pin.sym} 20 120 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MSDUMMY l=40u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=TAIL_DUMMY}
C {lab_pin.sym} -20 220 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 20 250 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l16 lab=VSS}
T {dummy unit fills the 256th grid site: it shares the column's gate poly, so its gates sit on VBC and VBN, and its drain on VSS keeps it off} 60 160 0 0 0.2 0.2 {}
