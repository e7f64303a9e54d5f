v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=IREF}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VBN}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VBC}
T {taffeta bias: wide-swing cascode reference for the unit array} -400 -400 0 0 0.3 0.3 {}
T {reference: 32 units, each its own instance so each draws its own mismatch} -100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MRC[0:31] l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 -180 0 0 {name=l2 lab=VBC}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=REFTAIL[0:31]}
C {lab_pin.sym} 20 -180 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MRS[0:31] l=40u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=REFTAIL[0:31]}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 20 -50 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=VSS}
T {same cascode as the array unit} 60 -190 0 0 0.2 0.2 {}
T {same sink as the array unit} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -140 0 0 {name=MLINK l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -170 0 1 {name=l9 lab=IREF}
C {lab_pin.sym} -140 -140 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} -100 -110 0 1 {name=l11 lab=VBN}
C {lab_pin.sym} -100 -140 0 1 {name=l12 lab=VSS}
T {always-on link from the diode connection to VBN, carrying only gate current} -330 -120 0 0 0.2 0.2 {}
T {a poly resistor here stalled transients at clock edges (timestep too small on IREF)} -330 -100 0 0 0.2 0.2 {}
T {cascode gate branch, 0.55 to 0.7 uA per leg} 300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -80 0 0 {name=MMIRROR l=40u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -110 0 1 {name=l13 lab=MIRROR}
C {lab_pin.sym} 300 -80 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 340 -50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 340 -80 0 1 {name=l16 lab=VSS}
T {w 8u l 40u: 8 units nominal, about 0.6 uA because the wide device runs at a much higher VDS than the reference} 380 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=MPDIODE l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 300 -200 0 0 {name=l18 lab=MIRROR}
C {lab_pin.sym} 340 -170 0 1 {name=l19 lab=MIRROR}
C {lab_pin.sym} 340 -200 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=MPOUT l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -230 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 500 -200 0 0 {name=l22 lab=MIRROR}
C {lab_pin.sym} 540 -170 0 1 {name=l23 lab=VBC}
C {lab_pin.sym} 540 -200 0 1 {name=l24 lab=VDDA}
T {w 2u l 10u: 1:1, long for matching} 380 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -80 0 0 {name=MVBC l=18u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -110 0 1 {name=l25 lab=VBC}
C {lab_pin.sym} 500 -80 0 0 {name=l26 lab=VBC}
C {lab_pin.sym} 540 -50 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 540 -80 0 1 {name=l28 lab=VSS}
T {l 18u: sets the array unit VDS near VDSAT + 80 mV at all corners} 580 -90 0 0 0.2 0.2 {}
T {decoupling, 1.35 pF each} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 120 0 0 {name=CVBN model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l29 lab=VBN}
C {lab_pin.sym} 320 150 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 120 0 0 {name=CVBC model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 90 0 1 {name=l31 lab=VBC}
C {lab_pin.sym} 480 150 0 1 {name=l32 lab=VSS}
T {written by xschem/draw_blocks.py} -400 -440 0 0 0.2 0.2 {}
