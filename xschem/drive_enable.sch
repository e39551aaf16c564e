v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The drivers may only turn on once input_tg is open, so en needs the logic's enable, the switch gate tg_n
below its off level and its complement tg_p high. The logic's enable falls first, so release stays fast.} 0 -330 0 0 0.25 0.25 {}
T {GATE SENSE} 0 -200 0 0 0.4 0.4 {}
T {2u/0.45u hv from vdd: on only once tg_n
is below about vdd - 0.8 V, past the
switch's off level} 300 -88 0 0 0.25 0.25 {}
T {0.5u/0.45u, weak,
sets a low threshold} 300 100 0 0 0.25 0.25 {}
T {COMPLEMENT SENSE} 0 230 0 0 0.4 0.4 {}
T {On vdd, so a missing vdda leaves tg_p low,
which reads as closed and keeps the drivers
off. P 2u/0.45u against N 0.5u/2u: falls
once tg_p passes 0.55 to 0.80 V (DC sweeps,
ss_cold to ff_hot)} 40 260 0 0 0.25 0.25 {}
T {as M1} 700 312 0 0 0.25 0.25 {}
T {as M2} 700 432 0 0 0.25 0.25 {}
T {wire estimate} 310 515 0 0 0.2 0.2 {}
T {wire estimate} 450 115 0 0 0.2 0.2 {}
T {wire estimate} 830 515 0 0 0.2 0.2 {}
T {NAND3} 1000 -250 0 0 0.4 0.4 {}
T {1u, fast release
from the logic} 1200 -128 0 0 0.25 0.25 {}
T {1u series stack} 1200 32 0 0 0.25 0.25 {}
T {OUTPUT} 2000 -250 0 0 0.4 0.4 {}
T {P 4u, N 2u: eleven driver
enables, about 100 fF
with the run} 2200 -88 0 0 0.25 0.25 {}
T {wire estimate} 1930 115 0 0 0.2 0.2 {}
N 220 -90 220 -110 {lab=vdd}
N 220 90 220 110 {lab=vss}
N 220 -30 220 30 {lab=n_open}
N 180 -60 140 -60 {lab=tg_n}
N 140 -60 140 60 {lab=tg_n}
N 140 60 180 60 {lab=tg_n}
N 220 310 220 290 {lab=vdd}
N 220 490 220 510 {lab=vss}
N 220 370 220 430 {lab=p_high_b}
N 180 340 140 340 {lab=tg_p}
N 140 340 140 460 {lab=tg_p}
N 140 460 180 460 {lab=tg_p}
N 620 310 620 290 {lab=vdd}
N 620 490 620 510 {lab=vss}
N 620 370 620 430 {lab=p_open}
N 580 340 540 340 {lab=p_high_b}
N 540 340 540 460 {lab=p_high_b}
N 540 460 580 460 {lab=p_high_b}
N -100 0 140 0 {lab=tg_n}
N -100 400 140 400 {lab=tg_p}
N 220 400 540 400 {lab=p_high_b}
N 340 430 340 400 {lab=p_high_b}
N 340 490 340 500 {lab=vss}
N 220 0 400 0 {lab=n_open}
N 400 0 400 180 {lab=n_open}
N 400 180 1080 180 {lab=n_open}
N 480 30 480 0 {lab=n_open}
N 480 90 480 100 {lab=vss}
N 400 0 480 0 {lab=n_open}
N 620 400 1000 400 {lab=p_open}
N 1000 400 1000 300 {lab=p_open}
N 1000 300 1080 300 {lab=p_open}
N 860 430 860 400 {lab=p_open}
N 860 490 860 500 {lab=vss}
N 1120 -130 1120 -150 {lab=vdd}
N 1420 -130 1420 -150 {lab=vdd}
N 1720 -130 1720 -150 {lab=vdd}
N 1120 -70 1120 -40 {lab=en_b}
N 1120 -40 1720 -40 {lab=en_b}
N 1720 -40 1720 -70 {lab=en_b}
N 1420 -40 1420 -70 {lab=en_b}
N 1120 -40 1120 30 {lab=en_b}
N 1120 90 1120 150 {lab=nand_m1}
N 1120 210 1120 270 {lab=nand_m2}
N 1120 330 1120 350 {lab=vss}
N 1080 -100 1040 -100 {lab=en_in}
N 1040 -100 1040 60 {lab=en_in}
N 1040 60 1080 60 {lab=en_in}
N 880 -20 1040 -20 {lab=en_in}
N 2120 -90 2120 -110 {lab=vdd}
N 2120 90 2120 110 {lab=vss}
N 2120 -30 2120 30 {lab=en}
N 2080 -60 2040 -60 {lab=en_b}
N 2040 -60 2040 60 {lab=en_b}
N 2040 60 2080 60 {lab=en_b}
N 1720 -40 1880 -40 {lab=en_b}
N 1880 -40 1880 0 {lab=en_b}
N 1880 0 2040 0 {lab=en_b}
N 1960 30 1960 0 {lab=en_b}
N 1960 90 1960 100 {lab=vss}
N 2120 0 2400 0 {lab=en}
C {ipin.sym} 880 -20 0 0 {name=p1 lab=en_in}
C {ipin.sym} -100 0 0 0 {name=p2 lab=tg_n}
C {ipin.sym} -100 400 0 0 {name=p3 lab=tg_p}
C {opin.sym} 2400 0 0 0 {name=p4 lab=en}
C {iopin.sym} -100 700 0 0 {name=p5 lab=vdd}
C {iopin.sym} -100 780 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 60 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 340 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 340 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 460 0 0 {name=M4 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 460 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 340 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 340 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 460 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 460 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -110 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 110 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 290 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 510 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 290 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 510 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 460 400 0 0 {name=l13 sig_type=std_logic lab=p_high_b}
C {capa.sym} 340 460 0 0 {name=cw_p_high_b m=1 value=1f}
C {lab_pin.sym} 340 500 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 320 0 0 0 {name=l15 sig_type=std_logic lab=n_open}
C {capa.sym} 480 60 0 0 {name=cw_n_open m=1 value=1f}
C {lab_pin.sym} 480 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_wire.sym} 760 400 0 0 {name=l17 sig_type=std_logic lab=p_open}
C {capa.sym} 860 460 0 0 {name=cw_p_open m=1 value=1f}
C {lab_pin.sym} 860 500 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -100 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -100 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -100 0 0 {name=l21 sig_type=std_logic lab=n_open}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -100 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -100 0 0 {name=l23 sig_type=std_logic lab=p_open}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 60 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 180 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 180 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 300 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -150 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -150 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -150 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 120 0 1 {name=l30 sig_type=std_logic lab=nand_m1}
C {lab_pin.sym} 1120 240 0 1 {name=l31 sig_type=std_logic lab=nand_m2}
C {lab_pin.sym} 1120 350 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -60 0 0 {name=M13 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -60 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 60 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 60 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -110 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 110 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1800 -40 0 0 {name=l37 sig_type=std_logic lab=en_b}
C {capa.sym} 1960 60 0 0 {name=cw_en_b m=1 value=1f}
C {lab_pin.sym} 1960 100 0 1 {name=l38 sig_type=std_logic lab=vss}
