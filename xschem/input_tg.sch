v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6u/0.45u: below 400 ohm up
to 1 V, worst at ff_hot} 440 110 0 0 0.25 0.25 {}
T {2u/0.45u: conducts only above
about 1.3 V, so kept small} 440 -160 0 0 0.25 0.25 {}
N 270 -80 200 -80 {lab=a}
N 200 -80 200 80 {lab=a}
N 200 80 270 80 {lab=a}
N 0 0 200 0 {lab=a}
N 330 -80 400 -80 {lab=b}
N 400 -80 400 80 {lab=b}
N 400 80 330 80 {lab=b}
N 400 0 600 0 {lab=b}
N 300 120 300 180 {lab=on}
N 300 180 0 180 {lab=on}
N 300 -120 300 -180 {lab=on_b}
N 300 -180 0 -180 {lab=on_b}
N 300 80 300 40 {lab=vss}
N 300 -80 300 -40 {lab=vdda}
C {iopin.sym} 0 0 0 1 {name=p1 lab=a}
C {iopin.sym} 600 0 0 0 {name=p2 lab=b}
C {ipin.sym} 0 180 0 0 {name=p3 lab=on}
C {ipin.sym} 0 -180 0 0 {name=p4 lab=on_b}
C {iopin.sym} 0 300 0 0 {name=p5 lab=vdda}
C {iopin.sym} 0 340 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 1 1 {name=M1 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 3 1 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 40 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -40 0 1 {name=l2 sig_type=std_logic lab=vdda}
