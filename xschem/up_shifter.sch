v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTER} 0 -200 0 0 0.4 0.4 {}
T {small, one
hv gate of load} 200 -88 0 0 0.25 0.25 {}
T {as M1} 200 32 0 0 0.25 0.25 {}
T {CROSS-COUPLED CORE WITH CURRENT-LIMITED LOADS} 440 -400 0 0 0.4 0.4 {}
T {0.5u/2u, gate on vss: caps the pull-up
near 30 uA at vdda 3.63 V} 172 -278 0 0 0.25 0.25 {}
T {as M5} 1000 -278 0 0 0.25 0.25 {}
T {1u: flips the core,
the limiter sets the current} 232 -138 0 0 0.25 0.25 {}
T {as M7} 1000 -138 0 0 0.25 0.25 {}
T {2u: 85 uA at ss_cold from 1.08 V,
near three times the limited load} 560 140 0 0 0.25 0.25 {}
T {as M3} 1000 150 0 0 0.25 0.25 {}
T {SUPPLY DETECTOR AND LEAKER} 1040 -260 0 0 0.4 0.4 {}
T {0.3u/40u weak pull-up,
0.5 uA at most with vdd up} 1044 -148 0 0 0.25 0.25 {}
T {pulls hold low
once vdd is up} 1116 -28 0 0 0.25 0.25 {}
T {beats the limited load
while vdd is absent} 1248 190 0 0 0.25 0.25 {}
T {OUTPUT BUFFERS} 1640 -260 0 0 0.4 0.4 {}
T {P 1u, N 0.5u: light
load on the core} 1800 -148 0 0 0.25 0.25 {}
T {P 6u, N 3u: drives the
gates of 22 input_tg} 2100 -148 0 0 0.25 0.25 {}
T {wire estimate} 2210 -15 0 0 0.2 0.2 {}
T {as M12} 1800 222 0 0 0.25 0.25 {}
T {as M14} 2100 222 0 0 0.25 0.25 {}
T {wire estimate} 2210 355 0 0 0.2 0.2 {}
T {wire estimate} 960 -10 0 0 0.2 0.2 {}
T {wire estimate} 290 -10 0 0 0.2 0.2 {}
N 120 -90 120 -110 {lab=vdd}
N 120 90 120 110 {lab=vss}
N 120 -30 120 30 {lab=in_b}
N 120 0 200 0 {lab=in_b}
N 80 -60 60 -60 {lab=in}
N 60 -60 60 200 {lab=in}
N 60 200 400 200 {lab=in}
N 400 200 400 130 {lab=in}
N 400 130 440 130 {lab=in}
N 80 60 60 60 {lab=in}
N -100 0 60 0 {lab=in}
N 480 -280 480 -300 {lab=vdda}
N 920 -280 920 -300 {lab=vdda}
N 480 -220 480 -140 {lab=limit_b}
N 920 -220 920 -140 {lab=limit}
N 480 -80 480 100 {lab=core_b}
N 920 -80 920 100 {lab=core}
N 480 160 480 180 {lab=vss}
N 920 160 920 180 {lab=vss}
N 520 -110 560 -110 {lab=core}
N 560 -110 560 30 {lab=core}
N 560 30 920 30 {lab=core}
N 880 -110 840 -110 {lab=core_b}
N 840 -110 840 -10 {lab=core_b}
N 840 -10 480 -10 {lab=core_b}
N 1280 -150 1280 -170 {lab=vdda}
N 1280 30 1280 50 {lab=vss}
N 1280 -90 1280 -30 {lab=hold}
N 1320 0 1360 0 {lab=vdd}
N 1360 0 1360 -120 {lab=vdd}
N 1360 -120 1320 -120 {lab=vdd}
N 1360 -60 1400 -60 {lab=vdd}
N 1120 100 1120 30 {lab=core}
N 1120 30 920 30 {lab=core}
N 1120 160 1120 180 {lab=vss}
N 1280 -60 1200 -60 {lab=hold}
N 1200 -60 1200 130 {lab=hold}
N 1200 130 1160 130 {lab=hold}
N 1720 -150 1720 -170 {lab=vdda}
N 1720 30 1720 50 {lab=vss}
N 1720 -90 1720 -30 {lab=mid}
N 1680 -120 1640 -120 {lab=core}
N 1640 -120 1640 0 {lab=core}
N 1640 0 1680 0 {lab=core}
N 2020 -150 2020 -170 {lab=vdda}
N 2020 30 2020 50 {lab=vss}
N 2020 -90 2020 -30 {lab=out}
N 1980 -120 1940 -120 {lab=mid}
N 1940 -120 1940 0 {lab=mid}
N 1940 0 1980 0 {lab=mid}
N 1600 -60 1640 -60 {lab=core}
N 1720 -60 1940 -60 {lab=mid}
N 2020 -60 2240 -60 {lab=out}
N 2140 -30 2140 -60 {lab=out}
N 2140 30 2140 40 {lab=vss}
N 1720 220 1720 200 {lab=vdda}
N 1720 400 1720 420 {lab=vss}
N 1720 280 1720 340 {lab=mid_b}
N 1680 250 1640 250 {lab=core_b}
N 1640 250 1640 370 {lab=core_b}
N 1640 370 1680 370 {lab=core_b}
N 2020 220 2020 200 {lab=vdda}
N 2020 400 2020 420 {lab=vss}
N 2020 280 2020 340 {lab=out_b}
N 1980 250 1940 250 {lab=mid_b}
N 1940 250 1940 370 {lab=mid_b}
N 1940 370 1980 370 {lab=mid_b}
N 1600 310 1640 310 {lab=core_b}
N 1720 310 1940 310 {lab=mid_b}
N 2020 310 2240 310 {lab=out_b}
N 2140 340 2140 310 {lab=out_b}
N 2140 400 2140 410 {lab=vss}
N 1040 50 1040 30 {lab=core}
N 1040 110 1040 120 {lab=vss}
N 380 30 380 40 {lab=vss}
N 380 -30 380 -40 {lab=core_b}
N 380 -40 480 -40 {lab=core_b}
C {ipin.sym} -100 0 0 0 {name=p1 lab=in}
C {opin.sym} 2240 -60 0 0 {name=p2 lab=out}
C {opin.sym} 2240 310 0 0 {name=p3 lab=out_b}
C {iopin.sym} -100 400 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 440 0 0 {name=p5 lab=vdda}
C {iopin.sym} -100 480 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 60 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -110 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 110 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 0 0 1 {name=l5 sig_type=std_logic lab=in_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -250 0 1 {name=M5 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -250 0 0 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 520 -250 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -250 0 0 {name=M6 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -250 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 -250 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -110 0 1 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -110 0 0 {name=l10 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -110 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -110 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 130 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 130 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 130 0 1 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 130 0 1 {name=l14 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 480 -300 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 -300 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 -180 0 0 {name=l17 sig_type=std_logic lab=limit_b}
C {lab_pin.sym} 920 -180 0 1 {name=l18 sig_type=std_logic lab=limit}
C {lab_pin.sym} 480 180 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 180 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_wire.sym} 480 -40 0 0 {name=l21 sig_type=std_logic lab=core_b}
C {lab_wire.sym} 920 -40 0 0 {name=l22 sig_type=std_logic lab=core}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -120 0 1 {name=M9 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -120 0 0 {name=l23 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 1 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -170 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 50 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -60 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 130 0 1 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 180 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1200 60 0 0 {name=l30 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -120 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -120 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -120 0 0 {name=M14 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -120 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M15 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -170 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1720 50 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -170 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 50 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -60 0 0 {name=l39 sig_type=std_logic lab=core}
C {lab_wire.sym} 1840 -60 0 0 {name=l40 sig_type=std_logic lab=mid}
C {capa.sym} 2140 0 0 0 {name=cw_out m=1 value=3f}
C {lab_pin.sym} 2140 40 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 250 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 250 0 1 {name=l42 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 370 0 0 {name=M17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 250 0 0 {name=M18 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 250 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 370 0 0 {name=M19 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 200 0 1 {name=l46 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1720 420 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 420 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 310 0 0 {name=l50 sig_type=std_logic lab=core_b}
C {lab_wire.sym} 1840 310 0 0 {name=l51 sig_type=std_logic lab=mid_b}
C {capa.sym} 2140 370 0 0 {name=cw_out_b m=1 value=3f}
C {lab_pin.sym} 2140 410 0 1 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 1040 80 0 0 {name=cw_core m=1 value=1f}
C {lab_pin.sym} 1040 120 0 1 {name=l53 sig_type=std_logic lab=vss}
C {capa.sym} 380 0 0 0 {name=cw_core_b m=1 value=1f}
C {lab_pin.sym} 380 40 0 1 {name=l54 sig_type=std_logic lab=vss}
