v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -500 0 0 {name=p1 lab=ibias}
C {ipin.sym} -500 -460 0 0 {name=p2 lab=vcm}
C {opin.sym} -500 -420 0 0 {name=p3 lab=nb_tail}
C {opin.sym} -500 -380 0 0 {name=p4 lab=nb_keep}
C {opin.sym} -500 -340 0 0 {name=p5 lab=nb_ramp}
C {opin.sym} -500 -300 0 0 {name=p6 lab=nb_latch}
C {opin.sym} -500 -260 0 0 {name=p7 lab=vcasc}
C {iopin.sym} -500 -220 0 0 {name=p8 lab=vdda}
C {iopin.sym} -500 -180 0 0 {name=p9 lab=vss}
T {REFERENCE} -100 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -460 0 0 {name=MREF l=2u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -460 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -460 0 1 {name=l4 lab=vss}
T {2u/2u x 5 sinks ibias,
2 uA a unit} 45 -485 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 500 -460 0 0 {name=RF w=1e-6 l=95.6e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 500 -490 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 500 -430 0 1 {name=l6 lab=nref}
T {100 k} 525 -485 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 -460 0 0 {name=CF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -490 0 1 {name=l7 lab=nref}
C {lab_pin.sym} 800 -430 0 1 {name=l8 lab=vss}
T {0.6 pF, filters the reference
for the PMOS mirror} 825 -485 0 0 0.25 0.25 {}
T {PMOS MIRROR} -100 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=MSINK l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l9 lab=pgate}
C {lab_pin.sym} -20 -80 0 0 {name=l10 lab=nref}
C {lab_pin.sym} 20 -50 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l12 lab=vss}
T {one unit, 2 uA} 45 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 0 {name=MPD l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l13 lab=pgate}
C {lab_pin.sym} -20 -220 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 20 -250 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 20 -220 0 1 {name=l16 lab=vdda}
T {2u/2u, 1:1 into each leg} 45 -245 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 -220 0 0 {name=CPG model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -250 0 1 {name=l17 lab=pgate}
C {lab_pin.sym} 300 -190 0 1 {name=l18 lab=vdda}
T {150 fF to vdda, holds the
mirror gate against the legs' kicks} 325 -245 0 0 0.25 0.25 {}
T {BIAS LEGS} 1200 -330 0 0 0.4 0.4 {}
T {Each consumer has its own 2 uA diode and decoupling, so a switching drain kicks only its own gate
and recovers within a few ns; the diodes are the consumers' 2u/2u unit, so each gate sits where one
shared nbias did.} 1200 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -220 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 1 {name=l19 lab=nb_tail}
C {lab_pin.sym} 1180 -220 0 0 {name=l20 lab=pgate}
C {lab_pin.sym} 1220 -250 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1220 -220 0 1 {name=l22 lab=vdda}
T {preamp tail, 8 uA: 2 uA} 1245 -245 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -80 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l23 lab=nb_tail}
C {lab_pin.sym} 1180 -80 0 0 {name=l24 lab=nb_tail}
C {lab_pin.sym} 1220 -50 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1220 -80 0 1 {name=l26 lab=vss}
T {diode, one 2u/2u unit} 1245 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -80 0 0 {name=CD1 model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -110 0 1 {name=l27 lab=nb_tail}
C {lab_pin.sym} 1500 -50 0 1 {name=l28 lab=vss}
T {35 um square} 1525 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -220 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -190 0 1 {name=l29 lab=nb_ramp}
C {lab_pin.sym} 1780 -220 0 0 {name=l30 lab=pgate}
C {lab_pin.sym} 1820 -250 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 1820 -220 0 1 {name=l32 lab=vdda}
T {as MP1} 1845 -245 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -80 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -110 0 1 {name=l33 lab=nb_ramp}
C {lab_pin.sym} 1780 -80 0 0 {name=l34 lab=nb_ramp}
C {lab_pin.sym} 1820 -50 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1820 -80 0 1 {name=l36 lab=vss}
T {as MN1} 1845 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -80 0 0 {name=CD2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -110 0 1 {name=l37 lab=nb_ramp}
C {lab_pin.sym} 2100 -50 0 1 {name=l38 lab=vss}
T {15 um square} 2125 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -220 0 0 {name=MP3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -190 0 1 {name=l39 lab=nb_latch}
C {lab_pin.sym} 2380 -220 0 0 {name=l40 lab=pgate}
C {lab_pin.sym} 2420 -250 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 2420 -220 0 1 {name=l42 lab=vdda}
T {as MP1} 2445 -245 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -80 0 0 {name=MN3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -110 0 1 {name=l43 lab=nb_latch}
C {lab_pin.sym} 2380 -80 0 0 {name=l44 lab=nb_latch}
C {lab_pin.sym} 2420 -50 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 2420 -80 0 1 {name=l46 lab=vss}
T {as MN1} 2445 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -80 0 0 {name=CD3 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -110 0 1 {name=l47 lab=nb_latch}
C {lab_pin.sym} 2700 -50 0 1 {name=l48 lab=vss}
T {25 um square} 2725 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -220 0 0 {name=MP4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -190 0 1 {name=l49 lab=nb_keep}
C {lab_pin.sym} 2980 -220 0 0 {name=l50 lab=pgate}
C {lab_pin.sym} 3020 -250 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 3020 -220 0 1 {name=l52 lab=vdda}
T {as MP1} 3045 -245 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -80 0 0 {name=MN4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -110 0 1 {name=l53 lab=nb_keep}
C {lab_pin.sym} 2980 -80 0 0 {name=l54 lab=nb_keep}
C {lab_pin.sym} 3020 -50 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 3020 -80 0 1 {name=l56 lab=vss}
T {as MN1} 3045 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -80 0 0 {name=CD4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -110 0 1 {name=l57 lab=nb_keep}
C {lab_pin.sym} 3300 -50 0 1 {name=l58 lab=vss}
T {10 um square} 3325 -105 0 0 0.25 0.25 {}
T {CASCODE GATE} -100 120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 200 0 0 {name=MPC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l59 lab=vcasc}
C {lab_pin.sym} 480 200 0 0 {name=l60 lab=pgate}
C {lab_pin.sym} 520 170 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 520 200 0 1 {name=l62 lab=vdda}
T {as MPD} 545 175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MREP l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l63 lab=vcasc}
C {lab_pin.sym} 480 300 0 0 {name=l64 lab=vcasc}
C {lab_pin.sym} 520 330 0 1 {name=l65 lab=shift}
C {lab_pin.sym} 520 300 0 1 {name=l66 lab=vss}
T {2u/0.5u, half a cascode
at half its current} 545 275 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 440 0 0 {name=RSH w=1e-6 l=95.6e-6 model=rppd body=vss spiceprefix=X b=5 m=1}
C {lab_pin.sym} 520 410 0 1 {name=l67 lab=shift}
C {lab_pin.sym} 520 470 0 1 {name=l68 lab=vcm}
T {150 k, 0.3 V at 2 uA, so
vcasc follows vcm} 545 415 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l69 lab=vcasc}
C {lab_pin.sym} 900 230 0 1 {name=l70 lab=vss}
T {150 fF} 925 175 0 0 0.25 0.25 {}
T {WIRING ESTIMATES} -100 700 0 0 0.4 0.4 {}
C {capa.sym} 0 800 0 0 {name=cw_nref m=1 value=10f}
C {lab_pin.sym} 0 770 0 1 {name=l71 lab=nref}
C {lab_pin.sym} 0 830 0 1 {name=l72 lab=vss}
C {capa.sym} 120 800 0 0 {name=cw_vcasc m=1 value=20f}
C {lab_pin.sym} 120 770 0 1 {name=l73 lab=vcasc}
C {lab_pin.sym} 120 830 0 1 {name=l74 lab=vss}
C {capa.sym} 240 800 0 0 {name=cw_nb_tail m=1 value=20f}
C {lab_pin.sym} 240 770 0 1 {name=l75 lab=nb_tail}
C {lab_pin.sym} 240 830 0 1 {name=l76 lab=vss}
C {capa.sym} 360 800 0 0 {name=cw_nb_ramp m=1 value=20f}
C {lab_pin.sym} 360 770 0 1 {name=l77 lab=nb_ramp}
C {lab_pin.sym} 360 830 0 1 {name=l78 lab=vss}
C {capa.sym} 480 800 0 0 {name=cw_nb_latch m=1 value=20f}
C {lab_pin.sym} 480 770 0 1 {name=l79 lab=nb_latch}
C {lab_pin.sym} 480 830 0 1 {name=l80 lab=vss}
C {capa.sym} 600 800 0 0 {name=cw_nb_keep m=1 value=40f}
C {lab_pin.sym} 600 770 0 1 {name=l81 lab=nb_keep}
C {lab_pin.sym} 600 830 0 1 {name=l82 lab=vss}
T {Generated by xschem/draw/comparator_cells.py (make schematics). Edit the script, not this file.} -500 -1200 0 0 0.3 0.3 {}
