v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6u/0.45u: below 400 ohm up
to 1 V, worst at ff_hot} 440 110 0 0 0.25 0.25 {}
T {NMOS alone: the inputs stay 2 V below vdda,
and with no PMOS well on vdda an input held
up while vdda is absent meets no diode} 440 -120 0 0 0.25 0.25 {}
N 200 0 200 80 {lab=a}
N 200 80 270 80 {lab=a}
N 0 0 200 0 {lab=a}
N 400 0 400 80 {lab=b}
N 400 80 330 80 {lab=b}
N 400 0 600 0 {lab=b}
N 300 120 300 180 {lab=on}
N 300 180 0 180 {lab=on}
N 300 80 300 40 {lab=vss}
C {iopin.sym} 0 0 0 1 {name=p1 lab=a}
C {iopin.sym} 600 0 0 0 {name=p2 lab=b}
C {ipin.sym} 0 180 0 0 {name=p3 lab=on}
C {iopin.sym} 0 340 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 1 1 {name=M1 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 40 0 1 {name=l1 sig_type=std_logic lab=vss}
