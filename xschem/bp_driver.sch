v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -200 0 0 0 {name=p1 lab=out}
C {ipin.sym} -200 40 0 0 {name=p2 lab=d}
C {ipin.sym} -200 80 0 0 {name=p3 lab=en}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vref}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
T {ENABLE INVERTER} 0 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=en_b}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {2u: two gates of 8u and 4u} 245 -25 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=vss}
T {1u} 245 75 0 0 0.25 0.25 {}
T {PULL-UP GATE, NAND2} 500 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=gate_p}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {2u: swings the 24u switch gate} 645 -25 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l13 lab=gate_p}
C {lab_pin.sym} 580 100 0 0 {name=l14 lab=en}
C {lab_pin.sym} 620 70 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 100 0 1 {name=l16 lab=vdd}
T {2u: swings the 24u switch gate} 645 75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l17 lab=gate_p}
C {lab_pin.sym} 580 200 0 0 {name=l18 lab=d}
C {lab_pin.sym} 620 230 0 1 {name=l19 lab=nand_mid}
C {lab_pin.sym} 620 200 0 1 {name=l20 lab=vss}
T {2u series pair} 645 175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l21 lab=nand_mid}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=en}
C {lab_pin.sym} 620 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l24 lab=vss}
T {2u series pair} 645 275 0 0 0.25 0.25 {}
T {PULL-DOWN GATE, NOR2} 1000 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M7 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l25 lab=nor_mid}
C {lab_pin.sym} 1080 0 0 0 {name=l26 lab=d}
C {lab_pin.sym} 1120 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l28 lab=vdd}
T {8u series pair: swings
about 110 fF of switch gates} 1145 -25 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=M8 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 130 0 1 {name=l29 lab=gate_n}
C {lab_pin.sym} 1080 100 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 1120 70 0 1 {name=l31 lab=nor_mid}
C {lab_pin.sym} 1120 100 0 1 {name=l32 lab=vdd}
T {as M7} 1145 75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l33 lab=gate_n}
C {lab_pin.sym} 1080 200 0 0 {name=l34 lab=d}
C {lab_pin.sym} 1120 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l36 lab=vss}
T {4u: the stacked switch gates} 1145 175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l37 lab=gate_n}
C {lab_pin.sym} 1080 300 0 0 {name=l38 lab=en_b}
C {lab_pin.sym} 1120 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1120 300 0 1 {name=l40 lab=vss}
T {as M9} 1145 275 0 0 0.25 0.25 {}
T {OUTPUT SWITCHES} 1500 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M11 l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=gate_p}
C {lab_pin.sym} 1620 -30 0 1 {name=l43 lab=vref}
C {lab_pin.sym} 1620 0 0 1 {name=l44 lab=vref}
T {24u/0.13u: about 120 ohm with vref 1.0 V at ss_cold} 1645 -25 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M12 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1580 100 0 0 {name=l46 lab=gate_n}
C {lab_pin.sym} 1620 130 0 1 {name=l47 lab=stack}
C {lab_pin.sym} 1620 100 0 1 {name=l48 lab=vss}
T {24u/0.13u over an 80u/0.45u sg13_hv NMOS: about 113 ohm
at ss_cold. The thick-oxide device cuts the off leakage from
a bottom plate at full scale while the input tracks, from
54 nA to 3 nA a driver at ff_hot} 1645 75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=M13 l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l49 lab=stack}
C {lab_pin.sym} 1580 200 0 0 {name=l50 lab=gate_n}
C {lab_pin.sym} 1620 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l52 lab=vss}
T {80u/0.45u sg13_hv} 1645 175 0 0 0.25 0.25 {}
T {The switch well sits on vref, so vref cannot forward-bias it into vdd while vdd is absent.} 1500 170 0 0 0.25 0.25 {}
T {WIRE LOADS} 1500 200 0 0 0.4 0.4 {}
C {capa.sym} 1600 300 0 0 {name=cw_gate_p m=1 value=4f}
C {lab_pin.sym} 1600 270 0 1 {name=l53 lab=gate_p}
C {lab_pin.sym} 1600 330 0 1 {name=l54 lab=vss}
T {gate run across 8 fingers} 1625 275 0 0 0.25 0.25 {}
C {capa.sym} 1800 300 0 0 {name=cw_gate_n m=1 value=6f}
C {lab_pin.sym} 1800 270 0 1 {name=l55 lab=gate_n}
C {lab_pin.sym} 1800 330 0 1 {name=l56 lab=vss}
T {gate run across 28 fingers} 1825 275 0 0 0.25 0.25 {}
T {Generated by xschem/draw/dac_cells.py (make schematics). Edit the script, not this file.} -500 -1200 0 0 0.3 0.3 {}
