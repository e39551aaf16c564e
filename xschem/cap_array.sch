v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=top}
C {iopin.sym} -200 40 0 0 {name=p2 lab=b9}
C {iopin.sym} -200 80 0 0 {name=p3 lab=b8}
C {iopin.sym} -200 120 0 0 {name=p4 lab=b7}
C {iopin.sym} -200 160 0 0 {name=p5 lab=b6}
C {iopin.sym} -200 200 0 0 {name=p6 lab=b5}
C {iopin.sym} -200 240 0 0 {name=p7 lab=b4}
C {iopin.sym} -200 280 0 0 {name=p8 lab=b3}
C {iopin.sym} -200 320 0 0 {name=p9 lab=b2}
C {iopin.sym} -200 360 0 0 {name=p10 lab=b1}
C {iopin.sym} -200 400 0 0 {name=p11 lab=b0}
C {iopin.sym} -200 440 0 0 {name=p12 lab=bd}
T {BINARY ARRAY} 0 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C9 model=cap_cmim w=2.0e-6 l=2.0e-6 m=512 spiceprefix=X}
C {lab_pin.sym} 200 70 0 1 {name=l1 lab=top}
C {lab_pin.sym} 200 130 0 1 {name=l2 lab=b9}
T {512 units of 2u x 2u} 225 75 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=C8 model=cap_cmim w=2.0e-6 l=2.0e-6 m=256 spiceprefix=X}
C {lab_pin.sym} 400 70 0 1 {name=l3 lab=top}
C {lab_pin.sym} 400 130 0 1 {name=l4 lab=b8}
T {256 units of 2u x 2u} 425 75 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C7 model=cap_cmim w=2.0e-6 l=2.0e-6 m=128 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l5 lab=top}
C {lab_pin.sym} 600 130 0 1 {name=l6 lab=b7}
T {128 units of 2u x 2u} 625 75 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=C6 model=cap_cmim w=2.0e-6 l=2.0e-6 m=64 spiceprefix=X}
C {lab_pin.sym} 800 70 0 1 {name=l7 lab=top}
C {lab_pin.sym} 800 130 0 1 {name=l8 lab=b6}
T {64 units of 2u x 2u} 825 75 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=C5 model=cap_cmim w=2.0e-6 l=2.0e-6 m=32 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l9 lab=top}
C {lab_pin.sym} 1000 130 0 1 {name=l10 lab=b5}
T {32 units of 2u x 2u} 1025 75 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=C4 model=cap_cmim w=2.0e-6 l=2.0e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 1 {name=l11 lab=top}
C {lab_pin.sym} 1200 130 0 1 {name=l12 lab=b4}
T {16 units of 2u x 2u} 1225 75 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=C3 model=cap_cmim w=2.0e-6 l=2.0e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 1 {name=l13 lab=top}
C {lab_pin.sym} 1400 130 0 1 {name=l14 lab=b3}
T {8 units of 2u x 2u} 1425 75 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1600 100 0 0 {name=C2 model=cap_cmim w=2.0e-6 l=2.0e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1600 70 0 1 {name=l15 lab=top}
C {lab_pin.sym} 1600 130 0 1 {name=l16 lab=b2}
T {4 units of 2u x 2u} 1625 75 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1800 100 0 0 {name=C1 model=cap_cmim w=2.0e-6 l=2.0e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1800 70 0 1 {name=l17 lab=top}
C {lab_pin.sym} 1800 130 0 1 {name=l18 lab=b1}
T {2 units of 2u x 2u} 1825 75 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2000 100 0 0 {name=C0 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 70 0 1 {name=l19 lab=top}
C {lab_pin.sym} 2000 130 0 1 {name=l20 lab=b0}
T {1 unit of 2u x 2u} 2025 75 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2200 100 0 0 {name=Cd model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 70 0 1 {name=l21 lab=top}
C {lab_pin.sym} 2200 130 0 1 {name=l22 lab=bd}
T {dummy unit, held at vss} 2225 75 0 0 0.25 0.25 {}
T {One kit device with m per bit keeps the perimeter term of every unit. Its mismatch is one draw at the sigma of a single unit, so do not take bit weights from mismatch samples of this array.} 0 160 0 0 0.25 0.25 {}
T {WIRE LOADS} 0 220 0 0 0.4 0.4 {}
C {capa.sym} 200 320 0 0 {name=cw_top m=1 value=80f}
C {lab_pin.sym} 200 290 0 1 {name=l23 lab=top}
C {lab_pin.sym} 200 350 0 1 {name=l24 lab=0}
T {top-plate strips over the array} 225 295 0 0 0.25 0.25 {}
C {capa.sym} 400 320 0 0 {name=cw_b9 m=1 value=90f}
C {lab_pin.sym} 400 290 0 1 {name=l25 lab=b9}
C {lab_pin.sym} 400 350 0 1 {name=l26 lab=0}
T {0.17f a unit plus the run to its driver} 425 295 0 0 0.25 0.25 {}
C {capa.sym} 600 320 0 0 {name=cw_b8 m=1 value=46.5f}
C {lab_pin.sym} 600 290 0 1 {name=l27 lab=b8}
C {lab_pin.sym} 600 350 0 1 {name=l28 lab=0}
C {capa.sym} 800 320 0 0 {name=cw_b7 m=1 value=24.8f}
C {lab_pin.sym} 800 290 0 1 {name=l29 lab=b7}
C {lab_pin.sym} 800 350 0 1 {name=l30 lab=0}
C {capa.sym} 1000 320 0 0 {name=cw_b6 m=1 value=13.9f}
C {lab_pin.sym} 1000 290 0 1 {name=l31 lab=b6}
C {lab_pin.sym} 1000 350 0 1 {name=l32 lab=0}
C {capa.sym} 1200 320 0 0 {name=cw_b5 m=1 value=8.44f}
C {lab_pin.sym} 1200 290 0 1 {name=l33 lab=b5}
C {lab_pin.sym} 1200 350 0 1 {name=l34 lab=0}
C {capa.sym} 1400 320 0 0 {name=cw_b4 m=1 value=5.72f}
C {lab_pin.sym} 1400 290 0 1 {name=l35 lab=b4}
C {lab_pin.sym} 1400 350 0 1 {name=l36 lab=0}
C {capa.sym} 1600 320 0 0 {name=cw_b3 m=1 value=4.36f}
C {lab_pin.sym} 1600 290 0 1 {name=l37 lab=b3}
C {lab_pin.sym} 1600 350 0 1 {name=l38 lab=0}
C {capa.sym} 1800 320 0 0 {name=cw_b2 m=1 value=3.68f}
C {lab_pin.sym} 1800 290 0 1 {name=l39 lab=b2}
C {lab_pin.sym} 1800 350 0 1 {name=l40 lab=0}
C {capa.sym} 2000 320 0 0 {name=cw_b1 m=1 value=3.34f}
C {lab_pin.sym} 2000 290 0 1 {name=l41 lab=b1}
C {lab_pin.sym} 2000 350 0 1 {name=l42 lab=0}
C {capa.sym} 2200 320 0 0 {name=cw_b0 m=1 value=3.17f}
C {lab_pin.sym} 2200 290 0 1 {name=l43 lab=b0}
C {lab_pin.sym} 2200 350 0 1 {name=l44 lab=0}
C {capa.sym} 2400 320 0 0 {name=cw_bd m=1 value=3.17f}
C {lab_pin.sym} 2400 290 0 1 {name=l45 lab=bd}
C {lab_pin.sym} 2400 350 0 1 {name=l46 lab=0}
T {Generated by xschem/draw/dac_cells.py (make schematics). Edit the script, not this file.} -500 -1200 0 0 0.3 0.3 {}
