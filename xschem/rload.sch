v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd, w 0.5u: 39.1 um gives 20 kOhm with the head resistance at 27 C} -160 -170 0 0 0.2 0.2 {}
T {both loads side by side, so process and gradient move them together} -160 -150 0 0 0.2 0.2 {}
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
N -140 -60 -60 -60 {lab=VDDA}
