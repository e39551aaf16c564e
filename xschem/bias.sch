v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -500 0 0 {name=p1 lab=ibias}
C {ipin.sym} -500 -460 0 0 {name=p2 lab=vcm}
C {opin.sym} -500 -420 0 0 {name=p3 lab=nbias}
C {opin.sym} -500 -380 0 0 {name=p4 lab=vcasc}
C {iopin.sym} -500 -340 0 0 {name=p5 lab=vdda}
C {iopin.sym} -500 -300 0 0 {name=p6 lab=vss}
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
C {lab_pin.sym} 500 -430 0 1 {name=l6 lab=nbias}
T {100 k} 525 -485 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 -460 0 0 {name=CF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -490 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} 800 -430 0 1 {name=l8 lab=vss}
T {0.6 pF, filters nbias
against latch kicks} 825 -485 0 0 0.25 0.25 {}
T {CASCODE GATE} -100 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 0 {name=MPD l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l9 lab=pgate}
C {lab_pin.sym} -20 -220 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 20 -250 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 20 -220 0 1 {name=l12 lab=vdda}
T {2u/2u mirror, 1:1} 45 -245 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -220 0 0 {name=MPC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -190 0 1 {name=l13 lab=vcasc}
C {lab_pin.sym} 480 -220 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 520 -250 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 520 -220 0 1 {name=l16 lab=vdda}
T {as MPD} 545 -245 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=MSINK l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l17 lab=pgate}
C {lab_pin.sym} -20 -80 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 20 -50 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l20 lab=vss}
T {one unit, 2 uA} 45 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -80 0 0 {name=MREP l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=l21 lab=vcasc}
C {lab_pin.sym} 480 -80 0 0 {name=l22 lab=vcasc}
C {lab_pin.sym} 520 -50 0 1 {name=l23 lab=shift}
C {lab_pin.sym} 520 -80 0 1 {name=l24 lab=vss}
T {2u/0.5u, half a cascode
at half its current} 545 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 60 0 0 {name=RSH w=1e-6 l=95.6e-6 model=rppd body=vss spiceprefix=X b=5 m=1}
C {lab_pin.sym} 520 30 0 1 {name=l25 lab=shift}
C {lab_pin.sym} 520 90 0 1 {name=l26 lab=vcm}
T {150 k, 0.3 V at 2 uA, so
vcasc follows vcm} 545 35 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 900 -220 0 0 {name=CC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -250 0 1 {name=l27 lab=vcasc}
C {lab_pin.sym} 900 -190 0 1 {name=l28 lab=vss}
T {150 fF} 925 -245 0 0 0.25 0.25 {}
T {WIRING ESTIMATES} -100 180 0 0 0.4 0.4 {}
C {capa.sym} 0 280 0 0 {name=cw_nbias m=1 value=30f}
C {lab_pin.sym} 0 250 0 1 {name=l29 lab=nbias}
C {lab_pin.sym} 0 310 0 1 {name=l30 lab=vss}
C {capa.sym} 120 280 0 0 {name=cw_vcasc m=1 value=20f}
C {lab_pin.sym} 120 250 0 1 {name=l31 lab=vcasc}
C {lab_pin.sym} 120 310 0 1 {name=l32 lab=vss}
