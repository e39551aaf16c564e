v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -200 0 0 {name=p1 lab=ibias}
C {ipin.sym} 100 -260 0 0 {name=p2 lab=vcm}
C {opin.sym} 1000 -250 0 0 {name=p3 lab=nb_tail}
C {opin.sym} 1960 -250 0 0 {name=p4 lab=nb_keep}
C {opin.sym} 1320 -250 0 0 {name=p5 lab=nb_ramp}
C {opin.sym} 1640 -250 0 0 {name=p6 lab=nb_latch}
C {opin.sym} 2460 -300 0 0 {name=p7 lab=vcasc}
C {iopin.sym} 100 -500 2 0 {name=p8 lab=vdda}
C {iopin.sym} 100 0 2 0 {name=p9 lab=vss}
T {REFERENCE} 120 -620 0 0 0.4 0.4 {}
T {PMOS MIRROR} 420 -620 0 0 0.4 0.4 {}
T {BIAS LEGS} 760 -620 0 0 0.4 0.4 {}
T {CASCODE GATE} 2160 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MREF l=2u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
T {2u/2u x 5 sinks ibias,
2 uA a unit} 30 -40 0 0 0.2 0.2 {}
N 100 -200 220 -200 {lab=ibias}
N 220 -200 220 -160 {lab=ibias}
N 220 -160 220 -130 {lab=ibias}
N 180 -100 160 -100 {lab=ibias}
N 160 -100 160 -160 {lab=ibias}
N 160 -160 220 -160 {lab=ibias}
C {lab_pin.sym} 220 -100 0 1 {name=l1 lab=vss}
C {sg13g2_pr/rppd.sym} 300 -200 3 0 {name=RF w=1e-6 l=95.6e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
T {100 k} 285 -235 0 0 0.2 0.2 {}
N 220 -200 270 -200 {lab=ibias}
N 330 -200 360 -200 {lab=nref}
N 360 -200 400 -200 {lab=nref}
C {sg13g2_pr/cap_cmim.sym} 400 -140 0 0 {name=CF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF, filters the
reference for the
PMOS mirror} 300 -330 0 0 0.2 0.2 {}
N 400 -200 400 -170 {lab=nref}
C {capa.sym} 360 -140 0 0 {name=cw_nref m=1 value=10f}
T {wire estimate} 290 -40 0 0 0.2 0.2 {}
N 360 -170 360 -200 {lab=nref}
C {lab_wire.sym} 380 -200 0 0 {name=l2 lab=nref}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -100 0 0 {name=MSINK l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one unit, 2 uA} 525 -40 0 0 0.2 0.2 {}
N 400 -200 440 -200 {lab=nref}
N 440 -200 440 -100 {lab=nref}
N 440 -100 460 -100 {lab=nref}
C {lab_pin.sym} 500 -100 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -400 0 0 {name=MPD l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2u/2u, 1:1
into each leg} 380 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -400 0 1 {name=l4 lab=vdda}
N 500 -370 500 -340 {lab=pgate}
N 500 -340 500 -300 {lab=pgate}
N 500 -300 500 -130 {lab=pgate}
N 500 -340 440 -340 {lab=pgate}
N 440 -340 440 -460 {lab=pgate}
N 460 -400 460 -460 {lab=pgate}
N 440 -460 460 -460 {lab=pgate}
C {sg13g2_pr/cap_cmim.sym} 580 -400 2 0 {name=CPG model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF to vdda, holds
the mirror gate against
the legs' kicks} 525 -290 0 0 0.2 0.2 {}
N 580 -370 580 -300 {lab=pgate}
N 580 -300 500 -300 {lab=pgate}
C {lab_wire.sym} 500 -240 0 0 {name=l5 lab=pgate}
T {Each consumer has its own 2 uA diode and decoupling, so a switching drain kicks only its own gate and
recovers within a few ns. The diodes are the consumers' 2u/2u unit, so each gate sits where one shared
nbias did.} 760 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -400 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2u/2u, 2 uA} 810 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -100 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode, one
2u/2u unit} 785 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 -100 0 0 {name=CD1 model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
T {35 um
square} 870 -160 0 0 0.2 0.2 {}
C {capa.sym} 940 -100 0 0 {name=cw_nb_tail m=1 value=20f}
T {wire
estimate} 950 -160 0 0 0.2 0.2 {}
T {preamp tail, 8 uA} 720 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -400 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 780 -100 0 1 {name=l7 lab=vss}
N 740 -400 740 -460 {lab=pgate}
N 780 -370 780 -250 {lab=nb_tail}
N 780 -250 780 -200 {lab=nb_tail}
N 780 -200 780 -160 {lab=nb_tail}
N 780 -160 780 -130 {lab=nb_tail}
N 740 -100 720 -100 {lab=nb_tail}
N 720 -100 720 -160 {lab=nb_tail}
N 720 -160 780 -160 {lab=nb_tail}
N 780 -200 860 -200 {lab=nb_tail}
N 860 -200 860 -130 {lab=nb_tail}
N 860 -200 940 -200 {lab=nb_tail}
N 940 -200 940 -130 {lab=nb_tail}
N 780 -250 1000 -250 {lab=nb_tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -400 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MP1} 1130 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -100 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MN1} 1105 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 -100 0 0 {name=CD2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
T {15 um
square} 1190 -160 0 0 0.2 0.2 {}
C {capa.sym} 1260 -100 0 0 {name=cw_nb_ramp m=1 value=20f}
T {wire
estimate} 1270 -160 0 0 0.2 0.2 {}
T {settle timer ramp, 8 uA} 1040 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -400 0 1 {name=l8 lab=vdda}
C {lab_pin.sym} 1100 -100 0 1 {name=l9 lab=vss}
N 1060 -400 1060 -460 {lab=pgate}
N 1100 -370 1100 -250 {lab=nb_ramp}
N 1100 -250 1100 -200 {lab=nb_ramp}
N 1100 -200 1100 -160 {lab=nb_ramp}
N 1100 -160 1100 -130 {lab=nb_ramp}
N 1060 -100 1040 -100 {lab=nb_ramp}
N 1040 -100 1040 -160 {lab=nb_ramp}
N 1040 -160 1100 -160 {lab=nb_ramp}
N 1100 -200 1180 -200 {lab=nb_ramp}
N 1180 -200 1180 -130 {lab=nb_ramp}
N 1180 -200 1260 -200 {lab=nb_ramp}
N 1260 -200 1260 -130 {lab=nb_ramp}
N 1100 -250 1320 -250 {lab=nb_ramp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MP3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MP1} 1450 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=MN3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MN1} 1425 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -100 0 0 {name=CD3 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
T {25 um
square} 1510 -160 0 0 0.2 0.2 {}
C {capa.sym} 1580 -100 0 0 {name=cw_nb_latch m=1 value=20f}
T {wire
estimate} 1590 -160 0 0 0.2 0.2 {}
T {latch limiter} 1360 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -400 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 1420 -100 0 1 {name=l11 lab=vss}
N 1380 -400 1380 -460 {lab=pgate}
N 1420 -370 1420 -250 {lab=nb_latch}
N 1420 -250 1420 -200 {lab=nb_latch}
N 1420 -200 1420 -160 {lab=nb_latch}
N 1420 -160 1420 -130 {lab=nb_latch}
N 1380 -100 1360 -100 {lab=nb_latch}
N 1360 -100 1360 -160 {lab=nb_latch}
N 1360 -160 1420 -160 {lab=nb_latch}
N 1420 -200 1500 -200 {lab=nb_latch}
N 1500 -200 1500 -130 {lab=nb_latch}
N 1500 -200 1580 -200 {lab=nb_latch}
N 1580 -200 1580 -130 {lab=nb_latch}
N 1420 -250 1640 -250 {lab=nb_latch}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -400 0 0 {name=MP4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MP1} 1770 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -100 0 0 {name=MN4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MN1} 1745 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 -100 0 0 {name=CD4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {10 um
square} 1830 -160 0 0 0.2 0.2 {}
C {capa.sym} 1900 -100 0 0 {name=cw_nb_keep m=1 value=40f}
T {wire
estimate} 1910 -160 0 0 0.2 0.2 {}
T {keep-alive sinks and clk_watch} 1680 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 -400 0 1 {name=l12 lab=vdda}
C {lab_pin.sym} 1740 -100 0 1 {name=l13 lab=vss}
N 1700 -400 1700 -460 {lab=pgate}
N 1740 -370 1740 -250 {lab=nb_keep}
N 1740 -250 1740 -200 {lab=nb_keep}
N 1740 -200 1740 -160 {lab=nb_keep}
N 1740 -160 1740 -130 {lab=nb_keep}
N 1700 -100 1680 -100 {lab=nb_keep}
N 1680 -100 1680 -160 {lab=nb_keep}
N 1680 -160 1740 -160 {lab=nb_keep}
N 1740 -200 1820 -200 {lab=nb_keep}
N 1820 -200 1820 -130 {lab=nb_keep}
N 1820 -200 1900 -200 {lab=nb_keep}
N 1900 -200 1900 -130 {lab=nb_keep}
N 1740 -250 1960 -250 {lab=nb_keep}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -400 0 0 {name=MPC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MPD} 2250 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -200 0 0 {name=MREP l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2u/0.5u, half a cascode
at half its current} 2010 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2220 -110 0 0 {name=RSH w=1e-6 l=95.6e-6 model=rppd body=vss spiceprefix=X b=5 m=1}
T {150 k, 0.3 V at 2 uA,
so vcasc follows vcm} 2235 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -200 0 0 {name=CC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF} 2310 -250 0 0 0.2 0.2 {}
C {capa.sym} 2380 -200 0 0 {name=cw_vcasc m=1 value=20f}
T {wire
estimate} 2390 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -400 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 2220 -200 0 1 {name=l15 lab=vss}
N 2180 -400 2180 -460 {lab=pgate}
N 2220 -370 2220 -300 {lab=vcasc}
N 2220 -300 2220 -260 {lab=vcasc}
N 2220 -260 2220 -230 {lab=vcasc}
N 2180 -200 2160 -200 {lab=vcasc}
N 2160 -200 2160 -260 {lab=vcasc}
N 2160 -260 2220 -260 {lab=vcasc}
N 2220 -300 2300 -300 {lab=vcasc}
N 2300 -300 2300 -230 {lab=vcasc}
N 2300 -300 2380 -300 {lab=vcasc}
N 2380 -300 2380 -230 {lab=vcasc}
N 2380 -300 2460 -300 {lab=vcasc}
N 2220 -170 2220 -140 {lab=shift}
C {lab_wire.sym} 2220 -155 0 0 {name=l16 lab=shift}
C {lab_pin.sym} 2220 -80 0 1 {name=l17 lab=vcm}
N 460 -460 740 -460 {lab=pgate}
N 740 -460 1060 -460 {lab=pgate}
N 1060 -460 1380 -460 {lab=pgate}
N 1380 -460 1700 -460 {lab=pgate}
N 1700 -460 2180 -460 {lab=pgate}
N 100 -500 500 -500 {lab=vdda}
N 500 -500 580 -500 {lab=vdda}
N 580 -500 780 -500 {lab=vdda}
N 780 -500 1100 -500 {lab=vdda}
N 1100 -500 1420 -500 {lab=vdda}
N 1420 -500 1740 -500 {lab=vdda}
N 1740 -500 2220 -500 {lab=vdda}
N 500 -430 500 -500 {lab=vdda}
N 580 -430 580 -500 {lab=vdda}
N 780 -430 780 -500 {lab=vdda}
N 1100 -430 1100 -500 {lab=vdda}
N 1420 -430 1420 -500 {lab=vdda}
N 1740 -430 1740 -500 {lab=vdda}
N 2220 -430 2220 -500 {lab=vdda}
N 100 0 220 0 {lab=vss}
N 220 0 360 0 {lab=vss}
N 360 0 400 0 {lab=vss}
N 400 0 500 0 {lab=vss}
N 500 0 780 0 {lab=vss}
N 780 0 860 0 {lab=vss}
N 860 0 940 0 {lab=vss}
N 940 0 1100 0 {lab=vss}
N 1100 0 1180 0 {lab=vss}
N 1180 0 1260 0 {lab=vss}
N 1260 0 1420 0 {lab=vss}
N 1420 0 1500 0 {lab=vss}
N 1500 0 1580 0 {lab=vss}
N 1580 0 1740 0 {lab=vss}
N 1740 0 1820 0 {lab=vss}
N 1820 0 1900 0 {lab=vss}
N 1900 0 2300 0 {lab=vss}
N 2300 0 2380 0 {lab=vss}
N 220 -70 220 0 {lab=vss}
N 400 -110 400 0 {lab=vss}
N 360 -110 360 0 {lab=vss}
N 500 -70 500 0 {lab=vss}
N 780 -70 780 0 {lab=vss}
N 860 -70 860 0 {lab=vss}
N 940 -70 940 0 {lab=vss}
N 1100 -70 1100 0 {lab=vss}
N 1180 -70 1180 0 {lab=vss}
N 1260 -70 1260 0 {lab=vss}
N 1420 -70 1420 0 {lab=vss}
N 1500 -70 1500 0 {lab=vss}
N 1580 -70 1580 0 {lab=vss}
N 1740 -70 1740 0 {lab=vss}
N 1820 -70 1820 0 {lab=vss}
N 1900 -70 1900 0 {lab=vss}
N 2300 -170 2300 0 {lab=vss}
N 2380 -170 2380 0 {lab=vss}
