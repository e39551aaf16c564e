v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE INVERTER} -120 -170 0 0 0.4 0.4 {}
T {2u: two gates
of 8u and 4u} 100 -88 0 0 0.25 0.25 {}
T {1u} 100 32 0 0 0.25 0.25 {}
T {PULL-UP GATE, NAND2} 300 -470 0 0 0.4 0.4 {}
T {M3, M4 2u: swing the
30u switch gate} 960 -408 0 0 0.25 0.25 {}
T {2u series pair} 500 -258 0 0 0.25 0.25 {}
T {as M5} 500 -138 0 0 0.25 0.25 {}
T {PULL-DOWN GATE, NOR2} 300 80 0 0 0.4 0.4 {}
T {8u series pair: swings
about 110 fF of switch gates} 500 142 0 0 0.25 0.25 {}
T {as M7} 500 262 0 0 0.25 0.25 {}
T {4u: the stacked
switch gates} 500 412 0 0 0.25 0.25 {}
T {as M9} 840 412 0 0 0.25 0.25 {}
T {OUTPUT SWITCHES} 1100 -300 0 0 0.4 0.4 {}
T {30u/0.18u: about 120 ohm with vref 1.0 V at
ss_cold, and half the off leakage of 24u/0.13u at
ff_hot. With bits 7 to 0 on bp_driver_small, one
side's drivers leak under 1 uA from vdd = 0.96 V} 1300 -148 0 0 0.25 0.25 {}
T {24u/0.13u over an 80u/0.45u sg13_hv NMOS: about
113 ohm at ss_cold. The thick-oxide device cuts the
off leakage from a bottom plate at full scale while
the input tracks, from 54 nA to 3 nA a driver at ff_hot} 1300 32 0 0 0.25 0.25 {}
T {80u/0.45u sg13_hv} 1300 172 0 0 0.25 0.25 {}
T {The switch well sits on vref, so vref cannot
forward-bias it into vdd while vdd is absent.} 1100 -250 0 0 0.25 0.25 {}
T {wire estimate, gate
run across 10 fingers} 1130 -215 0 0 0.2 0.2 {}
T {wire estimate, gate
run across 28 fingers} 1130 315 0 0 0.2 0.2 {}
N 20 -90 20 -110 {lab=vdd}
N 20 90 20 110 {lab=vss}
N 20 -30 20 30 {lab=en_b}
N 20 0 60 0 {lab=en_b}
N -20 -60 -60 -60 {lab=en}
N -60 -60 -60 60 {lab=en}
N -60 60 -20 60 {lab=en}
N -300 0 -60 0 {lab=en}
N 420 -410 420 -430 {lab=vdd}
N 760 -410 760 -430 {lab=vdd}
N 420 -350 420 -320 {lab=gate_p}
N 420 -320 760 -320 {lab=gate_p}
N 760 -320 760 -350 {lab=gate_p}
N 420 -320 420 -260 {lab=gate_p}
N 420 -200 420 -140 {lab=nand_mid}
N 420 -80 420 -60 {lab=vss}
N 420 140 420 120 {lab=vdd}
N 420 200 420 260 {lab=nor_mid}
N 420 320 420 380 {lab=gate_n}
N 420 380 760 380 {lab=gate_n}
N 760 380 760 410 {lab=gate_n}
N 420 380 420 410 {lab=gate_n}
N 420 470 420 490 {lab=vss}
N 760 470 760 490 {lab=vss}
N 380 -380 300 -380 {lab=d}
N 300 -380 300 440 {lab=d}
N 300 440 380 440 {lab=d}
N 300 -230 380 -230 {lab=d}
N 300 170 380 170 {lab=d}
N -300 -230 300 -230 {lab=d}
N 1220 -150 1220 -170 {lab=vref}
N 1220 -90 1220 30 {lab=out}
N 1220 -30 1500 -30 {lab=out}
N 1220 90 1220 170 {lab=stack}
N 1220 230 1220 250 {lab=vss}
N 760 -320 1000 -320 {lab=gate_p}
N 1000 -320 1000 -120 {lab=gate_p}
N 1000 -120 1180 -120 {lab=gate_p}
N 760 380 1000 380 {lab=gate_n}
N 1000 380 1000 60 {lab=gate_n}
N 1000 60 1180 60 {lab=gate_n}
N 1000 200 1180 200 {lab=gate_n}
N 1060 -170 1060 -160 {lab=vss}
N 1060 -230 1060 -260 {lab=gate_p}
N 1060 -260 1000 -260 {lab=gate_p}
N 1060 360 1060 370 {lab=vss}
N 1060 300 1060 280 {lab=gate_n}
N 1060 280 1000 280 {lab=gate_n}
C {opin.sym} 1500 -30 0 0 {name=p1 lab=out}
C {ipin.sym} -300 -230 0 0 {name=p2 lab=d}
C {ipin.sym} -300 0 0 0 {name=p3 lab=en}
C {iopin.sym} -300 560 0 0 {name=p4 lab=vref}
C {iopin.sym} -300 600 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 640 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -110 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 110 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=l5 sig_type=std_logic lab=en_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -380 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -380 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -380 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -380 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -380 0 0 {name=l8 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -230 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -110 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -110 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -110 0 0 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 -430 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -430 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -170 0 1 {name=l14 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 420 -60 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 170 0 0 {name=M7 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 290 0 0 {name=M8 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 290 0 0 {name=l18 sig_type=std_logic lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 440 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 440 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 440 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 440 0 0 {name=l21 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 420 120 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 420 490 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 490 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=M11 l=0.18u w=30u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -120 0 1 {name=l26 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=M12 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 60 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M13 l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -170 0 1 {name=l29 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1220 130 0 1 {name=l30 sig_type=std_logic lab=stack}
C {lab_pin.sym} 1220 250 0 1 {name=l31 sig_type=std_logic lab=vss}
C {capa.sym} 1060 -200 0 0 {name=cw_gate_p m=1 value=4f}
C {lab_pin.sym} 1060 -160 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_wire.sym} 880 -320 0 0 {name=l33 sig_type=std_logic lab=gate_p}
C {lab_wire.sym} 880 380 0 0 {name=l34 sig_type=std_logic lab=gate_n}
C {capa.sym} 1060 330 0 0 {name=cw_gate_n m=1 value=6f}
C {lab_pin.sym} 1060 370 0 1 {name=l35 sig_type=std_logic lab=vss}
