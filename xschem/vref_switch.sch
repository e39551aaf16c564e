v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {320u/0.45u in 16 fingers: 6.5 ohm at 1.0 V at ss_cold and
7.0 ohm at ff_hot, small beside the MSB driver's 120 ohm.
Off, it leaks about 15 nA at 125 C} 130 -80 0 0 0.25 0.25 {}
T {1 pF: a driver step kicks the gate through the switch's own
capacitance, and the up_shifter pulls it back only slowly.
Without it, 0.1 LSB settling at ss_cold takes 0.6 ns longer} -640 150 0 0 0.25 0.25 {}
T {wire estimate,
gate run across
16 fingers} -180 75 0 0 0.2 0.2 {}
N 20 -30 20 -120 {lab=rail}
N 20 30 20 120 {lab=vref}
N 20 0 100 0 {lab=vss}
N -20 0 -520 0 {lab=on}
N -400 50 -400 0 {lab=on}
N -400 110 -400 130 {lab=vss}
N -200 50 -200 0 {lab=on}
N -200 110 -200 120 {lab=vss}
C {iopin.sym} 20 120 0 0 {name=p1 lab=vref}
C {iopin.sym} 20 -120 0 0 {name=p2 lab=rail}
C {ipin.sym} -520 0 0 0 {name=p3 lab=on}
C {iopin.sym} 100 0 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=320u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -400 80 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} -400 130 0 1 {name=l1 sig_type=std_logic lab=vss}
C {capa.sym} -200 80 0 0 {name=cw_gate m=1 value=10f}
C {lab_pin.sym} -200 120 0 1 {name=l2 sig_type=std_logic lab=vss}
