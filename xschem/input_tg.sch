v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=a}
C {iopin.sym} -200 40 0 0 {name=p2 lab=b}
C {ipin.sym} -200 80 0 0 {name=p3 lab=on}
C {ipin.sym} -200 120 0 0 {name=p4 lab=on_b}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M1 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l7 lab=b}
C {lab_pin.sym} 220 130 0 1 {name=l8 lab=a}
C {lab_pin.sym} 180 100 0 0 {name=l9 lab=on}
C {lab_pin.sym} 220 100 0 1 {name=l10 lab=vss}
T {6u/0.45u: below 400 ohm up to 1 V, worst at ff_hot} 260 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 260 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l11 lab=a}
C {lab_pin.sym} 220 290 0 1 {name=l12 lab=b}
C {lab_pin.sym} 180 260 0 0 {name=l13 lab=on_b}
C {lab_pin.sym} 220 260 0 1 {name=l14 lab=vdda}
T {2u/0.45u: conducts only above about 1.3 V, so kept small} 260 240 0 0 0.25 0.25 {}
