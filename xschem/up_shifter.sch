v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {opin.sym} -200 80 0 0 {name=p3 lab=out_b}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
T {INPUT INVERTER} 0 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=in_b}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {small, one hv gate of load} 245 -25 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l5 lab=in_b}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=vss}
T {small, one hv gate of load} 245 75 0 0 0.25 0.25 {}
T {PULL-DOWNS} 500 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=core_b}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {2u: 85 uA at ss_cold from 1.08 V, near three times the limited load} 645 -25 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l13 lab=core}
C {lab_pin.sym} 580 100 0 0 {name=l14 lab=in_b}
C {lab_pin.sym} 620 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l16 lab=vss}
T {2u: 85 uA at ss_cold from 1.08 V, near three times the limited load} 645 75 0 0 0.25 0.25 {}
T {CURRENT-LIMITED LOADS} 1000 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=M5 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l17 lab=limit_b}
C {lab_pin.sym} 1080 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1120 -30 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 1120 0 0 1 {name=l20 lab=vdda}
T {0.5u/2u, gate on vss: caps the pull-up near 30 uA at vdda 3.63 V} 1145 -25 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 100 0 0 {name=M6 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 130 0 1 {name=l21 lab=limit}
C {lab_pin.sym} 1080 100 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1120 70 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 1120 100 0 1 {name=l24 lab=vdda}
T {0.5u/2u, gate on vss: caps the pull-up near 30 uA at vdda 3.63 V} 1145 75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 200 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=l25 lab=core_b}
C {lab_pin.sym} 1080 200 0 0 {name=l26 lab=core}
C {lab_pin.sym} 1120 170 0 1 {name=l27 lab=limit_b}
C {lab_pin.sym} 1120 200 0 1 {name=l28 lab=vdda}
T {1u: flips the core, the limiter sets the current} 1145 175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 300 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 330 0 1 {name=l29 lab=core}
C {lab_pin.sym} 1080 300 0 0 {name=l30 lab=core_b}
C {lab_pin.sym} 1120 270 0 1 {name=l31 lab=limit}
C {lab_pin.sym} 1120 300 0 1 {name=l32 lab=vdda}
T {1u: flips the core, the limiter sets the current} 1145 275 0 0 0.25 0.25 {}
T {SUPPLY DETECTOR AND LEAKER} 1500 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M9 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l33 lab=hold}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1620 -30 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 1620 0 0 1 {name=l36 lab=vdda}
T {0.3u/40u weak pull-up, 0.5 uA at most with vdd up} 1645 -25 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l37 lab=hold}
C {lab_pin.sym} 1580 100 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1620 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=l40 lab=vss}
T {pulls hold low once vdd is up} 1645 75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l41 lab=core}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=hold}
C {lab_pin.sym} 1620 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l44 lab=vss}
T {beats the limited load while vdd is absent} 1645 175 0 0 0.25 0.25 {}
T {OUTPUT BUFFERS} 2000 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l45 lab=mid}
C {lab_pin.sym} 2080 0 0 0 {name=l46 lab=core}
C {lab_pin.sym} 2120 -30 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 2120 0 0 1 {name=l48 lab=vdda}
T {P 1u, N 0.5u: light load on the core} 2145 -25 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l49 lab=mid}
C {lab_pin.sym} 2080 100 0 0 {name=l50 lab=core}
C {lab_pin.sym} 2120 130 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=M14 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l53 lab=out}
C {lab_pin.sym} 2080 200 0 0 {name=l54 lab=mid}
C {lab_pin.sym} 2120 170 0 1 {name=l55 lab=vdda}
C {lab_pin.sym} 2120 200 0 1 {name=l56 lab=vdda}
T {P 6u, N 3u: drives the gates of 22 input_tg} 2145 175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=M15 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l57 lab=out}
C {lab_pin.sym} 2080 300 0 0 {name=l58 lab=mid}
C {lab_pin.sym} 2120 330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2120 300 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 0 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l61 lab=mid_b}
C {lab_pin.sym} 2480 0 0 0 {name=l62 lab=core_b}
C {lab_pin.sym} 2520 -30 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 2520 0 0 1 {name=l64 lab=vdda}
T {P 1u, N 0.5u: light load on the core} 2545 -25 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 100 0 0 {name=M17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l65 lab=mid_b}
C {lab_pin.sym} 2480 100 0 0 {name=l66 lab=core_b}
C {lab_pin.sym} 2520 130 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2520 100 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 200 0 0 {name=M18 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 230 0 1 {name=l69 lab=out_b}
C {lab_pin.sym} 2480 200 0 0 {name=l70 lab=mid_b}
C {lab_pin.sym} 2520 170 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} 2520 200 0 1 {name=l72 lab=vdda}
T {P 6u, N 3u: drives the gates of 22 input_tg} 2545 175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 300 0 0 {name=M19 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l73 lab=out_b}
C {lab_pin.sym} 2480 300 0 0 {name=l74 lab=mid_b}
C {lab_pin.sym} 2520 330 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2520 300 0 1 {name=l76 lab=vss}
T {WIRE LOADS} 2000 400 0 0 0.4 0.4 {}
C {capa.sym} 2100 500 0 0 {name=cw_core m=1 value=1f}
C {lab_pin.sym} 2100 470 0 1 {name=l77 lab=core}
C {lab_pin.sym} 2100 530 0 1 {name=l78 lab=vss}
C {capa.sym} 2300 500 0 0 {name=cw_core_b m=1 value=1f}
C {lab_pin.sym} 2300 470 0 1 {name=l79 lab=core_b}
C {lab_pin.sym} 2300 530 0 1 {name=l80 lab=vss}
C {capa.sym} 2500 500 0 0 {name=cw_out m=1 value=3f}
C {lab_pin.sym} 2500 470 0 1 {name=l81 lab=out}
C {lab_pin.sym} 2500 530 0 1 {name=l82 lab=vss}
C {capa.sym} 2700 500 0 0 {name=cw_out_b m=1 value=3f}
C {lab_pin.sym} 2700 470 0 1 {name=l83 lab=out_b}
C {lab_pin.sym} 2700 530 0 1 {name=l84 lab=vss}
T {Generated by xschem/draw/dac_cells.py (make schematics). Edit the script, not this file.} -500 -1200 0 0 0.3 0.3 {}
