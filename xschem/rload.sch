v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {taffeta loads and the switch-drive rail's segments: nine equal rppd strips in one row} -160 -260 0 0 0.3 0.3 {}
T {rppd, w 0.5u: 39.1 um gives 20 kOhm with the head resistance at 27 C} -160 -200 0 0 0.2 0.2 {}
T {RB: seven segments equal to one load, in the same row, so VSWH = VDDA - 7 R_L x 1.6 uA} -160 -180 0 0 0.2 0.2 {}
T {tracks the output's low level in sheet resistance and gradient as well as supply} -160 -160 0 0 0.2 0.2 {}
N -60 -60 60 -60 {lab=VDDA}
N -60 -60 -60 -30 {lab=VDDA}
N 60 -60 60 -30 {lab=VDDA}
N -60 30 -60 60 {lab=OUTP}
N 60 30 60 60 {lab=OUTN}
C {sg13g2_pr/rppd.sym} -60 0 0 0 {name=RP w=0.5e-6 l=39.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 60 0 0 0 {name=RN w=0.5e-6 l=39.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {iopin.sym} -140 -60 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -140 100 0 0 {name=p2 lab=VSS}
C {iopin.sym} -60 60 0 0 {name=p3 lab=OUTP}
C {iopin.sym} 60 60 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -140 130 0 0 {name=p5 lab=VSWH}
N -140 -60 -60 -60 {lab=VDDA}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RB[0:6] w=0.5e-6 l=39.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l1 sig_type=std_logic lab=VDDA,rbmid[0:5]}
C {lab_pin.sym} 200 30 0 1 {name=l2 sig_type=std_logic lab=rbmid[0:5],VSWH}
