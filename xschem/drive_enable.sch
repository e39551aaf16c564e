v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=en_in}
C {ipin.sym} -200 40 0 0 {name=p2 lab=tg_n}
C {ipin.sym} -200 80 0 0 {name=p3 lab=tg_p}
C {opin.sym} -200 120 0 0 {name=p4 lab=en}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdda}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
T {The drivers may only turn on once input_tg is open, so en needs the logic's enable and both
input_tg gates past their off levels. The logic's enable falls first, so release stays fast.} 0 -110 0 0 0.25 0.25 {}
T {NMOS GATE SENSE} 0 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 40 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=n_open}
C {lab_pin.sym} 180 40 0 0 {name=l2 lab=tg_n}
C {lab_pin.sym} 220 10 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 40 0 1 {name=l4 lab=vdd}
T {2u/0.45u hv from vdd: on only once tg_n is
below about vdd - 0.8 V, past the TG NMOS off level} 245 15 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 140 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l5 lab=n_open}
C {lab_pin.sym} 180 140 0 0 {name=l6 lab=tg_n}
C {lab_pin.sym} 220 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 140 0 1 {name=l8 lab=vss}
T {0.5u/0.45u, weak, sets a low threshold} 245 115 0 0 0.25 0.25 {}
T {PMOS GATE SENSE} 0 220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l9 lab=p_high_b}
C {lab_pin.sym} 180 300 0 0 {name=l10 lab=tg_p}
C {lab_pin.sym} 220 270 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 220 300 0 1 {name=l12 lab=vdda}
T {P 2u/0.45u against N 0.5u/2u: falls only
once tg_p is about 60% of vdda} 245 275 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=M4 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l13 lab=p_high_b}
C {lab_pin.sym} 180 400 0 0 {name=l14 lab=tg_p}
C {lab_pin.sym} 220 430 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 500 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l17 lab=p_open}
C {lab_pin.sym} 180 500 0 0 {name=l18 lab=p_high_b}
C {lab_pin.sym} 220 470 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 220 500 0 1 {name=l20 lab=vdd}
T {as M1} 245 475 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l21 lab=p_open}
C {lab_pin.sym} 180 600 0 0 {name=l22 lab=p_high_b}
C {lab_pin.sym} 220 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l24 lab=vss}
T {as M2} 245 575 0 0 0.25 0.25 {}
T {NAND3} 600 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 40 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l25 lab=en_b}
C {lab_pin.sym} 680 40 0 0 {name=l26 lab=en_in}
C {lab_pin.sym} 720 10 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 720 40 0 1 {name=l28 lab=vdd}
T {1u, fast release from the logic} 745 15 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 140 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l29 lab=en_b}
C {lab_pin.sym} 680 140 0 0 {name=l30 lab=n_open}
C {lab_pin.sym} 720 110 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 720 140 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 240 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l33 lab=en_b}
C {lab_pin.sym} 680 240 0 0 {name=l34 lab=p_open}
C {lab_pin.sym} 720 210 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 720 240 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 40 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 10 0 1 {name=l37 lab=en_b}
C {lab_pin.sym} 1080 40 0 0 {name=l38 lab=en_in}
C {lab_pin.sym} 1120 70 0 1 {name=l39 lab=nand_m1}
C {lab_pin.sym} 1120 40 0 1 {name=l40 lab=vss}
T {1u series stack} 1145 15 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 140 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 110 0 1 {name=l41 lab=nand_m1}
C {lab_pin.sym} 1080 140 0 0 {name=l42 lab=n_open}
C {lab_pin.sym} 1120 170 0 1 {name=l43 lab=nand_m2}
C {lab_pin.sym} 1120 140 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 240 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 210 0 1 {name=l45 lab=nand_m2}
C {lab_pin.sym} 1080 240 0 0 {name=l46 lab=p_open}
C {lab_pin.sym} 1120 270 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1120 240 0 1 {name=l48 lab=vss}
T {OUTPUT} 1500 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 40 0 0 {name=M13 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l49 lab=en}
C {lab_pin.sym} 1580 40 0 0 {name=l50 lab=en_b}
C {lab_pin.sym} 1620 10 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1620 40 0 1 {name=l52 lab=vdd}
T {P 4u, N 2u: eleven driver enables,
about 100 fF with the run} 1645 15 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 140 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 110 0 1 {name=l53 lab=en}
C {lab_pin.sym} 1580 140 0 0 {name=l54 lab=en_b}
C {lab_pin.sym} 1620 170 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1620 140 0 1 {name=l56 lab=vss}
T {WIRE LOADS} 1500 220 0 0 0.4 0.4 {}
C {capa.sym} 1600 320 0 0 {name=cw_n_open m=1 value=1f}
C {lab_pin.sym} 1600 290 0 1 {name=l57 lab=n_open}
C {lab_pin.sym} 1600 350 0 1 {name=l58 lab=vss}
C {capa.sym} 1800 320 0 0 {name=cw_p_high_b m=1 value=1f}
C {lab_pin.sym} 1800 290 0 1 {name=l59 lab=p_high_b}
C {lab_pin.sym} 1800 350 0 1 {name=l60 lab=vss}
C {capa.sym} 2000 320 0 0 {name=cw_p_open m=1 value=1f}
C {lab_pin.sym} 2000 290 0 1 {name=l61 lab=p_open}
C {lab_pin.sym} 2000 350 0 1 {name=l62 lab=vss}
C {capa.sym} 2200 320 0 0 {name=cw_en_b m=1 value=1f}
C {lab_pin.sym} 2200 290 0 1 {name=l63 lab=en_b}
C {lab_pin.sym} 2200 350 0 1 {name=l64 lab=vss}
T {Generated by xschem/draw/dac_cells.py (make schematics). Edit the script, not this file.} -500 -1200 0 0 0.3 0.3 {}
