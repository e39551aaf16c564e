v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wire estimate, top-plate
strips over the array} -150 -55 0 0 0.2 0.2 {}
T {512 units
of 2u x 2u} 140 -90 0 0 0.25 0.25 {}
T {256 units
of 2u x 2u} 380 -90 0 0 0.25 0.25 {}
T {128 units
of 2u x 2u} 620 -90 0 0 0.25 0.25 {}
T {64 units
of 2u x 2u} 860 -90 0 0 0.25 0.25 {}
T {32 units
of 2u x 2u} 1100 -90 0 0 0.25 0.25 {}
T {16 units
of 2u x 2u} 1340 -90 0 0 0.25 0.25 {}
T {8 units
of 2u x 2u} 1580 -90 0 0 0.25 0.25 {}
T {4 units
of 2u x 2u} 1820 -90 0 0 0.25 0.25 {}
T {2 units
of 2u x 2u} 2060 -90 0 0 0.25 0.25 {}
T {1 unit
of 2u x 2u} 2300 -90 0 0 0.25 0.25 {}
T {dummy unit,
held at vss} 2540 -90 0 0 0.25 0.25 {}
T {cw_*: wire estimates. A bottom plate carries 0.17f a unit plus the run to its driver.} 120 330 0 0 0.25 0.25 {}
T {Each bit is one kit device with m = 2^i, which keeps the perimeter term of every unit. Drawing the 1025 units of a side
as separate devices would add about 2050 internal nodes to every converter deck. A bit's mismatch is therefore one draw
at the sigma of a single unit, so bit weights are never taken from mismatch samples of this array. The model carries
the capacitor mismatch.} 120 370 0 0 0.25 0.25 {}
N -320 -120 2520 -120 {lab=top}
N -220 -70 -220 -120 {lab=top}
N -220 -10 -220 0 {lab=0}
N 120 -30 120 -120 {lab=top}
N 120 30 120 240 {lab=b9}
N 190 100 120 100 {lab=b9}
N 190 160 190 170 {lab=0}
N 360 -30 360 -120 {lab=top}
N 360 30 360 240 {lab=b8}
N 430 100 360 100 {lab=b8}
N 430 160 430 170 {lab=0}
N 600 -30 600 -120 {lab=top}
N 600 30 600 240 {lab=b7}
N 670 100 600 100 {lab=b7}
N 670 160 670 170 {lab=0}
N 840 -30 840 -120 {lab=top}
N 840 30 840 240 {lab=b6}
N 910 100 840 100 {lab=b6}
N 910 160 910 170 {lab=0}
N 1080 -30 1080 -120 {lab=top}
N 1080 30 1080 240 {lab=b5}
N 1150 100 1080 100 {lab=b5}
N 1150 160 1150 170 {lab=0}
N 1320 -30 1320 -120 {lab=top}
N 1320 30 1320 240 {lab=b4}
N 1390 100 1320 100 {lab=b4}
N 1390 160 1390 170 {lab=0}
N 1560 -30 1560 -120 {lab=top}
N 1560 30 1560 240 {lab=b3}
N 1630 100 1560 100 {lab=b3}
N 1630 160 1630 170 {lab=0}
N 1800 -30 1800 -120 {lab=top}
N 1800 30 1800 240 {lab=b2}
N 1870 100 1800 100 {lab=b2}
N 1870 160 1870 170 {lab=0}
N 2040 -30 2040 -120 {lab=top}
N 2040 30 2040 240 {lab=b1}
N 2110 100 2040 100 {lab=b1}
N 2110 160 2110 170 {lab=0}
N 2280 -30 2280 -120 {lab=top}
N 2280 30 2280 240 {lab=b0}
N 2350 100 2280 100 {lab=b0}
N 2350 160 2350 170 {lab=0}
N 2520 -30 2520 -120 {lab=top}
N 2520 30 2520 240 {lab=bd}
N 2590 100 2520 100 {lab=bd}
N 2590 160 2590 170 {lab=0}
C {iopin.sym} -320 -120 0 1 {name=p1 lab=top}
C {iopin.sym} 120 240 0 0 {name=p2 lab=b9}
C {iopin.sym} 360 240 0 0 {name=p3 lab=b8}
C {iopin.sym} 600 240 0 0 {name=p4 lab=b7}
C {iopin.sym} 840 240 0 0 {name=p5 lab=b6}
C {iopin.sym} 1080 240 0 0 {name=p6 lab=b5}
C {iopin.sym} 1320 240 0 0 {name=p7 lab=b4}
C {iopin.sym} 1560 240 0 0 {name=p8 lab=b3}
C {iopin.sym} 1800 240 0 0 {name=p9 lab=b2}
C {iopin.sym} 2040 240 0 0 {name=p10 lab=b1}
C {iopin.sym} 2280 240 0 0 {name=p11 lab=b0}
C {iopin.sym} 2520 240 0 0 {name=p12 lab=bd}
C {capa.sym} -220 -40 0 0 {name=cw_top m=1 value=80f}
C {lab_pin.sym} -220 0 0 1 {name=l1 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C9 model=cap_cmim w=2.0e-6 l=2.0e-6 m=512 spiceprefix=X}
C {capa.sym} 190 130 0 0 {name=cw_b9 m=1 value=90f}
C {lab_pin.sym} 190 170 0 1 {name=l2 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C8 model=cap_cmim w=2.0e-6 l=2.0e-6 m=256 spiceprefix=X}
C {capa.sym} 430 130 0 0 {name=cw_b8 m=1 value=46.5f}
C {lab_pin.sym} 430 170 0 1 {name=l3 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C7 model=cap_cmim w=2.0e-6 l=2.0e-6 m=128 spiceprefix=X}
C {capa.sym} 670 130 0 0 {name=cw_b7 m=1 value=24.8f}
C {lab_pin.sym} 670 170 0 1 {name=l4 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C6 model=cap_cmim w=2.0e-6 l=2.0e-6 m=64 spiceprefix=X}
C {capa.sym} 910 130 0 0 {name=cw_b6 m=1 value=13.9f}
C {lab_pin.sym} 910 170 0 1 {name=l5 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C5 model=cap_cmim w=2.0e-6 l=2.0e-6 m=32 spiceprefix=X}
C {capa.sym} 1150 130 0 0 {name=cw_b5 m=1 value=8.44f}
C {lab_pin.sym} 1150 170 0 1 {name=l6 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 1320 0 0 0 {name=C4 model=cap_cmim w=2.0e-6 l=2.0e-6 m=16 spiceprefix=X}
C {capa.sym} 1390 130 0 0 {name=cw_b4 m=1 value=5.72f}
C {lab_pin.sym} 1390 170 0 1 {name=l7 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=C3 model=cap_cmim w=2.0e-6 l=2.0e-6 m=8 spiceprefix=X}
C {capa.sym} 1630 130 0 0 {name=cw_b3 m=1 value=4.36f}
C {lab_pin.sym} 1630 170 0 1 {name=l8 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C2 model=cap_cmim w=2.0e-6 l=2.0e-6 m=4 spiceprefix=X}
C {capa.sym} 1870 130 0 0 {name=cw_b2 m=1 value=3.68f}
C {lab_pin.sym} 1870 170 0 1 {name=l9 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 2040 0 0 0 {name=C1 model=cap_cmim w=2.0e-6 l=2.0e-6 m=2 spiceprefix=X}
C {capa.sym} 2110 130 0 0 {name=cw_b1 m=1 value=3.34f}
C {lab_pin.sym} 2110 170 0 1 {name=l10 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 2280 0 0 0 {name=C0 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {capa.sym} 2350 130 0 0 {name=cw_b0 m=1 value=3.17f}
C {lab_pin.sym} 2350 170 0 1 {name=l11 sig_type=std_logic lab=0}
C {sg13g2_pr/cap_cmim.sym} 2520 0 0 0 {name=Cd model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {capa.sym} 2590 130 0 0 {name=cw_bd m=1 value=3.17f}
C {lab_pin.sym} 2590 170 0 1 {name=l12 sig_type=std_logic lab=0}
