v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -700 0 0 {name=p1 lab=clk}
C {ipin.sym} -500 -660 0 0 {name=p2 lab=nbias}
C {opin.sym} -500 -620 0 0 {name=p3 lab=clk_lost}
C {iopin.sym} -500 -580 0 0 {name=p4 lab=vdd}
C {iopin.sym} -500 -540 0 0 {name=p5 lab=vss}
T {CLOCK INVERTER} -100 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l1 lab=clk_b}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -730 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdd}
T {0.3u/0.13u, one switch gate of load} 45 -725 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l5 lab=clk_b}
C {lab_pin.sym} -20 -600 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -570 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l8 lab=vss}
T {0.15u/0.13u} 45 -625 0 0 0.25 0.25 {}
T {TIMING CAPACITORS} -100 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MRH l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l9 lab=cap_h}
C {lab_pin.sym} -20 -400 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} 20 -430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l12 lab=vdd}
T {1u/0.45u reset switch, on while clk is high. Thick oxide: about
0.1 nA off at 125 C, still about 5 uA on at 1.08 V and -40 C} 45 -425 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MRL l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l13 lab=cap_l}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 620 -430 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=vdd}
T {as MRH, on while clk is low} 645 -425 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=CH model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 1 {name=l17 lab=cap_h}
C {lab_pin.sym} 0 -220 0 1 {name=l18 lab=vss}
T {38 fF, with the detector gates
about 55 fF in all} 25 -275 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=CL model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -280 0 1 {name=l19 lab=cap_l}
C {lab_pin.sym} 600 -220 0 1 {name=l20 lab=vss}
T {as CH} 625 -275 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MSH l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l21 lab=cap_h}
C {lab_pin.sym} -20 -100 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 20 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l24 lab=vss}
T {1u/20u from the 2 uA unit, about 0.1 uA.
Wide enough to follow the unit over corners} 45 -125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MSL l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l25 lab=cap_l}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 620 -70 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 -100 0 1 {name=l28 lab=vss}
T {as MSH} 645 -125 0 0 0.25 0.25 {}
T {DETECTORS} -100 0 0 0 0.4 0.4 {}
T {The first inverter switches near 0.4 V at every corner, so the trip swing grows with vdd
and offsets the faster sinks at ff_hot. Its long devices limit the crossing current on the slow ramp.} -100 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MAH l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l29 lab=trip_h}
C {lab_pin.sym} -20 150 0 0 {name=l30 lab=cap_h}
C {lab_pin.sym} 20 120 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l32 lab=vdd}
T {0.15u/4u, at most about 0.7 uA
while both conduct (ff_hot)} 45 125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MBH l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l33 lab=trip_h}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=cap_h}
C {lab_pin.sym} 20 280 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=vss}
T {as MAH} 45 225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MAL l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 180 0 1 {name=l37 lab=trip_l}
C {lab_pin.sym} 580 150 0 0 {name=l38 lab=cap_l}
C {lab_pin.sym} 620 120 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 150 0 1 {name=l40 lab=vdd}
T {as MAH} 645 125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MBL l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l41 lab=trip_l}
C {lab_pin.sym} 580 250 0 0 {name=l42 lab=cap_l}
C {lab_pin.sym} 620 280 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l44 lab=vss}
T {as MAH} 645 225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=MCH l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 180 0 1 {name=l45 lab=ok_h}
C {lab_pin.sym} 1180 150 0 0 {name=l46 lab=trip_h}
C {lab_pin.sym} 1220 120 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 150 0 1 {name=l48 lab=vdd}
T {0.15u/1u, sharpens the
first inverter's slow edge} 1245 125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MDH l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l49 lab=ok_h}
C {lab_pin.sym} 1180 250 0 0 {name=l50 lab=trip_h}
C {lab_pin.sym} 1220 280 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 250 0 1 {name=l52 lab=vss}
T {as MCH} 1245 225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 150 0 0 {name=MCL l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 180 0 1 {name=l53 lab=ok_l}
C {lab_pin.sym} 1780 150 0 0 {name=l54 lab=trip_l}
C {lab_pin.sym} 1820 120 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1820 150 0 1 {name=l56 lab=vdd}
T {as MCH} 1845 125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=MDL l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l57 lab=ok_l}
C {lab_pin.sym} 1780 250 0 0 {name=l58 lab=trip_l}
C {lab_pin.sym} 1820 280 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1820 250 0 1 {name=l60 lab=vss}
T {as MCH} 1845 225 0 0 0.25 0.25 {}
T {OUTPUT NAND} -100 350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MOP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l61 lab=clk_lost}
C {lab_pin.sym} -20 450 0 0 {name=l62 lab=ok_h}
C {lab_pin.sym} 20 420 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l64 lab=vdd}
T {0.6u/0.13u, drives the logic's
reset input and its route} 45 425 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=MOP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 480 0 1 {name=l65 lab=clk_lost}
C {lab_pin.sym} 580 450 0 0 {name=l66 lab=ok_l}
C {lab_pin.sym} 620 420 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 620 450 0 1 {name=l68 lab=vdd}
T {as MOP1} 645 425 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MON1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l69 lab=clk_lost}
C {lab_pin.sym} -20 550 0 0 {name=l70 lab=ok_h}
C {lab_pin.sym} 20 580 0 1 {name=l71 lab=nand_mid}
C {lab_pin.sym} 20 550 0 1 {name=l72 lab=vss}
T {0.6u/0.13u series pair} 45 525 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=MON2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=l73 lab=nand_mid}
C {lab_pin.sym} 580 550 0 0 {name=l74 lab=ok_l}
C {lab_pin.sym} 620 580 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 620 550 0 1 {name=l76 lab=vss}
T {as MON1} 645 525 0 0 0.25 0.25 {}
T {WIRING ESTIMATES} -100 700 0 0 0.4 0.4 {}
C {capa.sym} 0 800 0 0 {name=cw_clk_b m=1 value=2f}
C {lab_pin.sym} 0 770 0 1 {name=l77 lab=clk_b}
C {lab_pin.sym} 0 830 0 1 {name=l78 lab=vss}
C {capa.sym} 120 800 0 0 {name=cw_cap_h m=1 value=2f}
C {lab_pin.sym} 120 770 0 1 {name=l79 lab=cap_h}
C {lab_pin.sym} 120 830 0 1 {name=l80 lab=vss}
C {capa.sym} 240 800 0 0 {name=cw_cap_l m=1 value=2f}
C {lab_pin.sym} 240 770 0 1 {name=l81 lab=cap_l}
C {lab_pin.sym} 240 830 0 1 {name=l82 lab=vss}
C {capa.sym} 360 800 0 0 {name=cw_trip_h m=1 value=2f}
C {lab_pin.sym} 360 770 0 1 {name=l83 lab=trip_h}
C {lab_pin.sym} 360 830 0 1 {name=l84 lab=vss}
C {capa.sym} 480 800 0 0 {name=cw_trip_l m=1 value=2f}
C {lab_pin.sym} 480 770 0 1 {name=l85 lab=trip_l}
C {lab_pin.sym} 480 830 0 1 {name=l86 lab=vss}
C {capa.sym} 600 800 0 0 {name=cw_ok_h m=1 value=2f}
C {lab_pin.sym} 600 770 0 1 {name=l87 lab=ok_h}
C {lab_pin.sym} 600 830 0 1 {name=l88 lab=vss}
C {capa.sym} 720 800 0 0 {name=cw_ok_l m=1 value=2f}
C {lab_pin.sym} 720 770 0 1 {name=l89 lab=ok_l}
C {lab_pin.sym} 720 830 0 1 {name=l90 lab=vss}
C {capa.sym} 840 800 0 0 {name=cw_clk_lost m=1 value=5f}
C {lab_pin.sym} 840 770 0 1 {name=l91 lab=clk_lost}
C {lab_pin.sym} 840 830 0 1 {name=l92 lab=vss}
T {Generated by xschem/draw/clock_cells.py (make schematics). Edit the script, not this file.} -500 -1200 0 0 0.3 0.3 {}
