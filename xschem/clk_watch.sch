v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK INVERTER} 0 -200 0 0 0.4 0.4 {}
T {0.3u/0.13u, one
switch gate of load} 200 -88 0 0 0.25 0.25 {}
T {0.15u/0.13u} 200 100 0 0 0.25 0.25 {}
T {wire estimate} 250 115 0 0 0.2 0.2 {}
T {TIMING CAPACITORS} 400 -250 0 0 0.4 0.4 {}
T {DETECTORS} 1200 -250 0 0 0.4 0.4 {}
T {The first inverter switches near 0.4 V at every corner, so the trip swing grows with vdd and offsets
the faster sinks at ff_hot. Its long devices limit the crossing current on the slow ramp.} 1200 -210 0 0 0.25 0.25 {}
T {1u/0.45u reset switch, on while clk is high. Thick oxide: about
0.1 nA off at 125 C, still about 5 uA on at 1.08 V and -40 C} 600 -128 0 0 0.25 0.25 {}
T {1u/20u from the 2 uA unit, about 0.1 uA.
Wide enough to follow the unit over corners} 600 130 0 0 0.25 0.25 {}
T {38 fF, with the detector
gates about 55 fF in all} 700 35 0 0 0.25 0.25 {}
T {wire estimate} 970 115 0 0 0.2 0.2 {}
T {0.15u/4u, at most about 0.7 uA
while both conduct (ff_hot)} 1400 -88 0 0 0.25 0.25 {}
T {as MAH} 1400 32 0 0 0.25 0.25 {}
T {0.15u/1u, sharpens the
first inverter's slow edge} 1900 -88 0 0 0.25 0.25 {}
T {as MCH} 1900 32 0 0 0.25 0.25 {}
T {wire estimate} 1530 115 0 0 0.2 0.2 {}
T {wire estimate} 1990 115 0 0 0.2 0.2 {}
T {as MRH, on while clk is low} 600 322 0 0 0.25 0.25 {}
T {as MSH} 600 580 0 0 0.25 0.25 {}
T {as CH} 700 485 0 0 0.25 0.25 {}
T {wire estimate} 970 565 0 0 0.2 0.2 {}
T {as MAH} 1400 362 0 0 0.25 0.25 {}
T {as MAH} 1400 482 0 0 0.25 0.25 {}
T {as MCH} 1900 362 0 0 0.25 0.25 {}
T {as MCH} 1900 482 0 0 0.25 0.25 {}
T {wire estimate} 1530 565 0 0 0.2 0.2 {}
T {wire estimate} 1990 565 0 0 0.2 0.2 {}
T {OUTPUT NAND} 2200 -100 0 0 0.4 0.4 {}
T {0.6u/0.13u, MOP1 and MOP2 drive the
logic's reset input and its route} 2500 12 0 0 0.25 0.25 {}
T {0.6u/0.13u series pair} 2300 222 0 0 0.25 0.25 {}
T {as MON1} 2300 342 0 0 0.25 0.25 {}
T {wire estimate} 2490 275 0 0 0.2 0.2 {}
N 120 -90 120 -110 {lab=vdd}
N 120 90 120 110 {lab=vss}
N 120 -30 120 30 {lab=clk_b}
N 80 -60 60 -60 {lab=clk}
N 60 -60 60 60 {lab=clk}
N 60 60 80 60 {lab=clk}
N -100 0 60 0 {lab=clk}
N 120 0 340 0 {lab=clk_b}
N 280 30 280 0 {lab=clk_b}
N 280 90 280 100 {lab=vss}
N 520 -130 520 -150 {lab=vdd}
N 520 130 520 150 {lab=vss}
N 520 -70 520 70 {lab=cap_h}
N 620 30 620 0 {lab=cap_h}
N 620 90 620 110 {lab=vss}
N 520 0 1240 0 {lab=cap_h}
N 1000 30 1000 0 {lab=cap_h}
N 1000 90 1000 100 {lab=vss}
N 1320 -90 1320 -110 {lab=vdd}
N 1320 90 1320 110 {lab=vss}
N 1320 -30 1320 30 {lab=trip_h}
N 1280 -60 1240 -60 {lab=cap_h}
N 1240 -60 1240 60 {lab=cap_h}
N 1240 60 1280 60 {lab=cap_h}
N 1820 -90 1820 -110 {lab=vdd}
N 1820 90 1820 110 {lab=vss}
N 1820 -30 1820 30 {lab=ok_h}
N 1780 -60 1740 -60 {lab=trip_h}
N 1740 -60 1740 60 {lab=trip_h}
N 1740 60 1780 60 {lab=trip_h}
N 1320 0 1740 0 {lab=trip_h}
N 1560 30 1560 0 {lab=trip_h}
N 1560 90 1560 100 {lab=vss}
N 2020 30 2020 0 {lab=ok_h}
N 2020 90 2020 100 {lab=vss}
N 520 320 520 300 {lab=vdd}
N 520 580 520 600 {lab=vss}
N 520 380 520 520 {lab=cap_l}
N 620 480 620 450 {lab=cap_l}
N 620 540 620 560 {lab=vss}
N 520 450 1240 450 {lab=cap_l}
N 1000 480 1000 450 {lab=cap_l}
N 1000 540 1000 550 {lab=vss}
N 1320 360 1320 340 {lab=vdd}
N 1320 540 1320 560 {lab=vss}
N 1320 420 1320 480 {lab=trip_l}
N 1280 390 1240 390 {lab=cap_l}
N 1240 390 1240 510 {lab=cap_l}
N 1240 510 1280 510 {lab=cap_l}
N 1820 360 1820 340 {lab=vdd}
N 1820 540 1820 560 {lab=vss}
N 1820 420 1820 480 {lab=ok_l}
N 1780 390 1740 390 {lab=trip_l}
N 1740 390 1740 510 {lab=trip_l}
N 1740 510 1780 510 {lab=trip_l}
N 1320 450 1740 450 {lab=trip_l}
N 1560 480 1560 450 {lab=trip_l}
N 1560 540 1560 550 {lab=vss}
N 2020 480 2020 450 {lab=ok_l}
N 2020 540 2020 550 {lab=vss}
N 480 -100 440 -100 {lab=clk_b}
N 480 350 440 350 {lab=clk}
N 480 100 420 100 {lab=nbias}
N 420 100 420 550 {lab=nbias}
N 420 550 480 550 {lab=nbias}
N 420 550 420 700 {lab=nbias}
N 420 700 -100 700 {lab=nbias}
N 2220 10 2220 -10 {lab=vdd}
N 2420 10 2420 -10 {lab=vdd}
N 2220 70 2220 160 {lab=clk_lost}
N 2220 160 2420 160 {lab=clk_lost}
N 2420 160 2420 70 {lab=clk_lost}
N 2220 160 2220 220 {lab=clk_lost}
N 2220 280 2220 340 {lab=nand_mid}
N 2220 400 2220 420 {lab=vss}
N 1820 0 2140 0 {lab=ok_h}
N 2140 0 2140 250 {lab=ok_h}
N 2140 250 2180 250 {lab=ok_h}
N 2140 40 2180 40 {lab=ok_h}
N 1820 450 2140 450 {lab=ok_l}
N 2140 450 2140 370 {lab=ok_l}
N 2140 370 2180 370 {lab=ok_l}
N 2420 160 2600 160 {lab=clk_lost}
N 2520 190 2520 160 {lab=clk_lost}
N 2520 250 2520 260 {lab=vss}
C {ipin.sym} -100 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -100 700 0 0 {name=p2 lab=nbias}
C {opin.sym} 2600 160 0 0 {name=p3 lab=clk_lost}
C {iopin.sym} -100 800 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 840 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 60 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -110 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 110 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l5 sig_type=std_logic lab=clk_b}
C {capa.sym} 280 60 0 0 {name=cw_clk_b m=1 value=2f}
C {lab_pin.sym} 280 100 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=MRH l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -100 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MSH l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -150 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 150 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 60 0 0 {name=CH model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 110 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} 780 0 0 0 {name=l12 sig_type=std_logic lab=cap_h}
C {capa.sym} 1000 60 0 0 {name=cw_cap_h m=1 value=2f}
C {lab_pin.sym} 1000 100 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -60 0 0 {name=MAH l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -60 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=MBH l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 60 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -60 0 0 {name=MCH l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -60 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=MDH l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 60 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -110 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 110 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -110 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 110 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1420 0 0 0 {name=l22 sig_type=std_logic lab=trip_h}
C {capa.sym} 1560 60 0 0 {name=cw_trip_h m=1 value=2f}
C {lab_pin.sym} 1560 100 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1920 0 0 0 {name=l24 sig_type=std_logic lab=ok_h}
C {capa.sym} 2020 60 0 0 {name=cw_ok_h m=1 value=2f}
C {lab_pin.sym} 2020 100 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 350 0 0 {name=MRL l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 350 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 550 0 0 {name=MSL l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 550 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 600 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 510 0 0 {name=CL model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 560 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_wire.sym} 780 450 0 0 {name=l31 sig_type=std_logic lab=cap_l}
C {capa.sym} 1000 510 0 0 {name=cw_cap_l m=1 value=2f}
C {lab_pin.sym} 1000 550 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 390 0 0 {name=MAL l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 390 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 510 0 0 {name=MBL l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 510 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 390 0 0 {name=MCL l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 390 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 510 0 0 {name=MDL l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 340 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 560 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 340 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 560 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1420 450 0 0 {name=l41 sig_type=std_logic lab=trip_l}
C {capa.sym} 1560 510 0 0 {name=cw_trip_l m=1 value=2f}
C {lab_pin.sym} 1560 550 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1920 450 0 0 {name=l43 sig_type=std_logic lab=ok_l}
C {capa.sym} 2020 510 0 0 {name=cw_ok_l m=1 value=2f}
C {lab_pin.sym} 2020 550 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -100 0 0 {name=l45 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 440 350 0 0 {name=l46 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 40 0 0 {name=MOP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 40 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 40 0 0 {name=MOP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 40 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 40 0 0 {name=l49 sig_type=std_logic lab=ok_l}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 250 0 0 {name=MON1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 250 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 370 0 0 {name=MON2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -10 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -10 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 310 0 1 {name=l54 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 2220 420 0 1 {name=l55 sig_type=std_logic lab=vss}
C {capa.sym} 2520 220 0 0 {name=cw_clk_lost m=1 value=5f}
C {lab_pin.sym} 2520 260 0 1 {name=l56 sig_type=std_logic lab=vss}
