v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=top}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vcm}
C {ipin.sym} -200 80 0 0 {name=p3 lab=on}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l5 lab=top}
C {lab_pin.sym} 220 130 0 1 {name=l6 lab=vcm}
C {lab_pin.sym} 180 100 0 0 {name=l7 lab=on}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=vss}
T {20u/0.45u in 4 fingers: about 220 ohm at 1.5 V, ss_cold} 260 80 0 0 0.25 0.25 {}
