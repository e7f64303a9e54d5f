v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -560 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -560 -340 0 0 {name=p3 lab=IREF}
C {iopin.sym} -560 -310 0 0 {name=p4 lab=VBN}
C {iopin.sym} -560 -280 0 0 {name=p5 lab=VBC}
C {iopin.sym} -560 -250 0 0 {name=p6 lab=VSWH}
T {taffeta bias: wide-swing cascode reference for the unit array, and the switch-drive rail VSWH} -560 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MRC[0:31]
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MRS[0:31]
l=40u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -90 20 -50 {lab=REFTAIL[0:31]}
N 20 -50 20 10 {lab=REFTAIL[0:31]}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=REFTAIL[0:31]}
N 20 70 20 240 {lab=VSS}
N -20 -120 -60 -120 {lab=VBC}
C {lab_pin.sym} -60 -120 0 0 {name=l2 sig_type=std_logic lab=VBC}
N 20 -120 50 -120 {lab=VSS}
C {lab_pin.sym} 50 -120 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 20 40 50 40 {lab=VSS}
C {lab_pin.sym} 50 40 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 20 -150 20 -300 {lab=IREF}
N 20 -300 20 -340 {lab=IREF}
C {lab_pin.sym} 20 -340 0 1 {name=l5 sig_type=std_logic lab=IREF}
T {reference: 32 units, each its own instance so each draws its own mismatch} 60 -230 0 0 0.2 0.2 {}
T {same cascode as the array unit} 120 -130 0 0 0.2 0.2 {}
T {same sink as the array unit} 120 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -240 0 0 {name=MLINK
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -300 -200 -300 {lab=IREF}
N -200 -300 -200 -270 {lab=IREF}
N -200 -210 -200 40 {lab=VBN}
N -200 40 -20 40 {lab=VBN}
N -240 -240 -280 -240 {lab=PD_N}
C {lab_pin.sym} -280 -240 0 0 {name=l6 sig_type=std_logic lab=PD_N}
N -200 -240 -170 -240 {lab=VSS}
C {lab_pin.sym} -170 -240 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {MLINK 0.5u/1u, gate at PD_N: carries only gate
current, so VBN equals the diode node.
A poly resistor here stalled transients at clock
edges (timestep too small on IREF)} -540 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 140 0 0 {name=CVBN
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
N -200 40 -200 110 {lab=VBN}
N -200 170 -200 240 {lab=VSS}
N -200 40 -260 40 {lab=VBN}
C {lab_pin.sym} -260 40 0 0 {name=l8 sig_type=std_logic lab=VBN}
T {decoupling, 1.35 pF each} -160 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=MMIRROR[0:7]
l=40u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPDIODE
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MPOUT
l=10u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 40 0 0 {name=MVBC
l=18u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 -330 420 -420 {lab=VDDA}
N 580 -330 580 -420 {lab=VDDA}
N 420 70 420 240 {lab=VSS}
N 580 70 580 100 {lab=vbcfoot}
C {lab_pin.sym} 580 100 0 1 {name=l90 sig_type=std_logic lab=vbcfoot}
N 420 -270 420 -230 {lab=MIRROR}
N 420 -230 420 10 {lab=MIRROR}
N 380 -300 380 -230 {lab=MIRROR}
N 380 -230 420 -230 {lab=MIRROR}
N 540 -300 520 -300 {lab=MIRROR}
N 520 -300 520 -230 {lab=MIRROR}
N 520 -230 420 -230 {lab=MIRROR}
C {lab_pin.sym} 520 -230 0 1 {name=l9 sig_type=std_logic lab=MIRROR}
N 580 -270 580 -120 {lab=VBC}
N 580 -120 580 -40 {lab=VBC}
N 580 -40 580 10 {lab=VBC}
N 540 40 540 -40 {lab=VBC}
N 540 -40 580 -40 {lab=VBC}
N 580 -120 640 -120 {lab=VBC}
C {lab_pin.sym} 640 -120 0 1 {name=l10 sig_type=std_logic lab=VBC}
N 380 40 340 40 {lab=VBN}
C {lab_pin.sym} 340 40 0 0 {name=l11 sig_type=std_logic lab=VBN}
N 420 -300 450 -300 {lab=VDDA}
C {lab_pin.sym} 450 -300 0 1 {name=l12 sig_type=std_logic lab=VDDA}
N 580 -300 610 -300 {lab=VDDA}
C {lab_pin.sym} 610 -300 0 1 {name=l13 sig_type=std_logic lab=VDDA}
N 420 40 450 40 {lab=VSS}
C {lab_pin.sym} 450 40 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 580 40 610 40 {lab=VSS}
C {lab_pin.sym} 610 40 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 140 0 0 {name=CVBC
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
N 700 110 700 80 {lab=VBC}
C {lab_pin.sym} 700 80 0 1 {name=l16 sig_type=std_logic lab=VBC}
N 700 170 700 240 {lab=VSS}
T {cascode gate branch, about 0.43 uA in MPDIODE and 0.63 uA in MPOUT} 300 -480 0 0 0.2 0.2 {}
T {MMIRROR: 8 unit sinks, each its own instance as drawn,
about 0.43 uA. One w 8u device carried 0.62 uA, so it
overstated VBC by 44 mV against the drawn units} 300 280 0 0 0.2 0.2 {}
T {MPDIODE w 2u, MPOUT w 3u, l 10u: 1:1.5 restores the VBC
diode's current to about 0.63 uA; long for matching} 640 -350 0 0 0.2 0.2 {}
T {MVBC l 18u: sets the array unit VDS near
VDSAT + 70 to 90 mV at all corners} 640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -120 0 0 {name=MSC[0:31]
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 40 0 0 {name=MSS[0:31]
l=40u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1080 -90 1080 -50 {lab=SWTAIL[0:31]}
N 1080 -50 1080 10 {lab=SWTAIL[0:31]}
C {lab_pin.sym} 1080 -50 0 1 {name=l17 sig_type=std_logic lab=SWTAIL[0:31]}
N 1080 70 1080 240 {lab=VSS}
N 1040 -120 1000 -120 {lab=VBC}
C {lab_pin.sym} 1000 -120 0 0 {name=l18 sig_type=std_logic lab=VBC}
N 1040 40 1000 40 {lab=VBN}
C {lab_pin.sym} 1000 40 0 0 {name=l19 sig_type=std_logic lab=VBN}
N 1080 -120 1110 -120 {lab=VSS}
C {lab_pin.sym} 1110 -120 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 1080 40 1110 40 {lab=VSS}
C {lab_pin.sym} 1110 40 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 1080 -150 1080 -220 {lab=VSWH}
C {sg13g2_pr/cap_cmim.sym} 1300 -180 0 0 {name=CSW[0:3]
model=cap_cmim
w=55e-6
l=55e-6
m=1
spiceprefix=X
}
N 1080 -220 1300 -220 {lab=VSWH}
N 1300 -220 1300 -210 {lab=VSWH}
N 1080 -220 1080 -250 {lab=VSWH}
C {lab_pin.sym} 1080 -250 0 1 {name=l24 sig_type=std_logic lab=VSWH}
N 1300 -150 1300 -120 {lab=VDDA}
C {lab_pin.sym} 1300 -120 0 1 {name=l25 sig_type=std_logic lab=VDDA}
T {VSWH = VDDA - 7 R_L x 1.6 uA, 0.878 of the output swing I_FS R_L, so it tracks the} 1180 100 0 0 0.2 0.2 {}
T {output low level in supply, sheet resistance and reference current. 0.878 is set from} 1180 122 0 0 0.2 0.2 {}
T {the operating points: the B0 switch keeps 75 mV at fast and 1.08 V, and the B2 cascode} 1180 144 0 0 0.2 0.2 {}
T {100 mV at slow, or about 55 mV at the bottom of the rail's sag under 1 MS/s toggling.} 1180 166 0 0 0.2 0.2 {}
T {The seven segments sit in rload beside the loads, so their heads and gradient track too.} 1180 188 0 0 0.2 0.2 {}
T {MSC, MSS: the reference's own cascode and sink, 32 units, so the copy is 1.6 uA} 1180 210 0 0 0.2 0.2 {}
T {at the unit VDS. Bias branches together 2.7 to 3.0 uA.} 1180 232 0 0 0.2 0.2 {}
T {CSW: 4 x 55u x 55u, 18 pF from VSWH to VDDA. A full-scale code change draws} 1180 254 0 0 0.2 0.2 {}
T {about 0.24 pC from the rail (12 mV of droop), and 0x00/0xFF toggling at 1 MS/s sags} 1180 276 0 0 0.2 0.2 {}
T {it 32 mV through RB. The cap also keeps VSWH moving with VDDA.} 1180 298 0 0 0.2 0.2 {}
N -200 240 20 240 {lab=VSS}
N 20 240 420 240 {lab=VSS}
N 420 240 580 240 {lab=VSS}
N 580 240 700 240 {lab=VSS}
N 700 240 1080 240 {lab=VSS}
N -240 240 -200 240 {lab=VSS}
C {lab_pin.sym} -240 240 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 420 -420 580 -420 {lab=VDDA}
N 380 -420 420 -420 {lab=VDDA}
C {lab_pin.sym} 380 -420 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {iopin.sym} -560 -220 0 0 {name=p7 lab=VDDD}
C {ipin.sym} -560 -190 0 0 {name=p8 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -400 0 0 {name=MPDP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -880 -430 0 1 {name=l100 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -880 -370 0 1 {name=l101 sig_type=std_logic lab=PD_N}
C {lab_pin.sym} -920 -400 0 0 {name=l102 sig_type=std_logic lab=PD}
C {lab_pin.sym} -880 -400 0 1 {name=l103 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -300 0 0 {name=MPDN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -880 -330 0 1 {name=l104 sig_type=std_logic lab=PD_N}
C {lab_pin.sym} -880 -270 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -920 -300 0 0 {name=l106 sig_type=std_logic lab=PD}
C {lab_pin.sym} -880 -300 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {power-down inverter on VDDD: PD_N drives the link and the VBC diode's switch} -1000 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -100 0 0 {name=MOFFIREF
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -880 -130 0 1 {name=l108 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -880 -70 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -920 -100 0 0 {name=l110 sig_type=std_logic lab=PD}
C {lab_pin.sym} -880 -100 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 20 0 0 {name=MOFFVBN
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -880 -10 0 1 {name=l112 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -880 50 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -920 20 0 0 {name=l114 sig_type=std_logic lab=PD}
C {lab_pin.sym} -880 20 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {MOFFIREF, MOFFVBN 0.5u/0.5u: in power-down the pin takes the source's
current and VBN falls in well under 1 us; off, they leak far below
the reference's 1.6 uA} -1000 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -720 0 0 {name=MVBCDROP
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -750 0 1 {name=l140 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 720 -690 0 1 {name=l141 sig_type=std_logic lab=vbcpre}
C {lab_pin.sym} 680 -720 0 0 {name=l142 sig_type=std_logic lab=vbcpre}
C {lab_pin.sym} 720 -720 0 1 {name=l143 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MVBCUP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -630 0 1 {name=l116 sig_type=std_logic lab=vbcpre}
C {lab_pin.sym} 720 -570 0 1 {name=l117 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 680 -600 0 0 {name=l118 sig_type=std_logic lab=PD_N}
C {lab_pin.sym} 720 -600 0 1 {name=l119 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 140 0 0 {name=MVBCEN
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 110 0 1 {name=l120 sig_type=std_logic lab=vbcfoot}
C {lab_pin.sym} 580 170 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 140 0 0 {name=l122 sig_type=std_logic lab=PD_N}
C {lab_pin.sym} 580 140 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {VBC start-up: in power-down MVBCUP holds VBC one PMOS threshold below VDDD, above its
working level, and MVBCEN opens the VBC diode so nothing flows. On wake-up the reference
cascodes are therefore on while VBN charges, and the diode pulls VBC down to its level
instead of waiting for the 8-unit mirror. MVBCEN 2u/0.5u adds under 1 mV to VBC.
MVBCUP is a PMOS switch on PD_N, so it is fully off in operation at any VDDA. The drop
MVBCDROP 0.5u/0.5u keeps VBC below VDDA when VDDD is the higher supply (MPOUT would
otherwise conduct backwards into VDDA) and takes the reference cascodes, whose drains
sit at VSS in power-down, out of gate tunnelling (0.64 uA at ff, 85 C with VBC at VDDD).} 760 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 420 0 0 {name=MCDUMMY[0:3]
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 390 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 420 0 0 {name=l125 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1520 450 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 420 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 540 0 0 {name=MSDUMMY[0:3]
l=40u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 510 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 540 0 0 {name=l129 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 570 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 540 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {MCDUMMY, MSDUMMY: the unit's cascode and sink at each end of the two drawn columns,
on the VBC and VBN sheets with drain, tail and source at VSS} 1580 420 0 0 0.2 0.2 {}
