v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {20u/0.45u in 4 fingers: about
220 ohm at 1.5 V, ss_cold} 70 -70 0 0 0.25 0.25 {}
N 20 -30 20 -100 {lab=top}
N 20 30 20 100 {lab=vcm}
N -20 0 -120 0 {lab=on}
N 20 0 100 0 {lab=vss}
C {iopin.sym} 20 -100 0 0 {name=p1 lab=top}
C {iopin.sym} 20 100 0 0 {name=p2 lab=vcm}
C {ipin.sym} -120 0 0 0 {name=p3 lab=on}
C {iopin.sym} 100 0 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
