v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -140 0 0 {name=p1 lab=inp}
C {ipin.sym} 900 -140 2 0 {name=p2 lab=inn}
C {ipin.sym} 100 -20 0 0 {name=p3 lab=lat}
C {opin.sym} 1320 -350 0 0 {name=p4 lab=outp}
C {opin.sym} 1320 -100 0 0 {name=p5 lab=outn}
C {opin.sym} 1820 -340 0 0 {name=p6 lab=done}
C {ipin.sym} 100 80 0 0 {name=p7 lab=nbias}
C {iopin.sym} 100 -480 2 0 {name=p8 lab=vdda}
C {iopin.sym} 100 160 2 0 {name=p9 lab=vss}
T {STRONGARM} 300 -560 0 0 0.4 0.4 {}
T {OUTPUT BUFFERS} 940 -560 0 0 0.4 0.4 {}
T {DONE} 1540 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -400 0 0 {name=MRXP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1u/0.45u, reset
to vdda while
lat is low} 60 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -400 0 0 {name=MRP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MRXP} 235 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -400 0 1 {name=MRN l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MRXP} 725 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -400 0 1 {name=MRXN l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MRXP} 825 -455 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -400 0 0 {name=l1 lab=lat}
C {lab_pin.sym} 260 -400 0 0 {name=l2 lab=lat}
C {lab_pin.sym} 740 -400 0 1 {name=l3 lab=lat}
C {lab_pin.sym} 840 -400 0 1 {name=l4 lab=lat}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -400 0 1 {name=MPP l=0.6u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4u/0.6u, sized
for latch offset} 250 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -400 0 0 {name=MPN l=0.6u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MPP} 625 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -260 0 1 {name=MNP l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4u/0.6u, sized
for latch offset} 250 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -260 0 0 {name=MNN l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MNP} 625 -250 0 0 0.2 0.2 {}
N 400 -370 400 -350 {lab=regp}
N 400 -350 400 -330 {lab=regp}
N 400 -330 400 -290 {lab=regp}
N 600 -370 600 -350 {lab=regn}
N 600 -350 600 -310 {lab=regn}
N 600 -310 600 -290 {lab=regn}
N 300 -370 300 -350 {lab=regp}
N 300 -350 400 -350 {lab=regp}
N 700 -370 700 -350 {lab=regn}
N 700 -350 600 -350 {lab=regn}
N 440 -400 440 -310 {lab=regn}
N 440 -310 440 -260 {lab=regn}
N 560 -400 560 -330 {lab=regp}
N 560 -330 560 -260 {lab=regp}
N 400 -330 560 -330 {lab=regp}
N 600 -310 440 -310 {lab=regn}
C {lab_wire.sym} 360 -350 0 0 {name=l5 lab=regp}
C {lab_wire.sym} 660 -350 0 0 {name=l6 lab=regn}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -140 0 0 {name=MIP l=0.6u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {16u/0.6u, 9.6 um2 for offset,
near 0.2 V overdrive at 30 uA} 150 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -140 0 1 {name=MIN l=0.6u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MIP} 640 -110 0 0 0.2 0.2 {}
N 400 -230 400 -200 {lab=xp}
N 400 -200 400 -170 {lab=xp}
N 600 -230 600 -200 {lab=xn}
N 600 -200 600 -170 {lab=xn}
N 200 -370 200 -200 {lab=xp}
N 200 -200 400 -200 {lab=xp}
N 800 -370 800 -200 {lab=xn}
N 800 -200 600 -200 {lab=xn}
C {lab_wire.sym} 300 -200 0 0 {name=l7 lab=xp}
C {lab_wire.sym} 700 -200 0 0 {name=l8 lab=xn}
N 400 -110 400 -80 {lab=src}
N 400 -80 500 -80 {lab=src}
N 600 -110 600 -80 {lab=src}
N 600 -80 500 -80 {lab=src}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -20 0 0 {name=MCK l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4u/0.45u, fires on lat} 525 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 80 0 0 {name=MLIM l=1u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
T {4u/1u x 8 from nbias,
limits the tail to
about 55 uA} 525 60 0 0 0.2 0.2 {}
N 500 -80 500 -50 {lab=src}
N 500 10 500 50 {lab=lim}
C {lab_wire.sym} 500 -65 0 0 {name=l9 lab=src}
C {lab_wire.sym} 500 30 0 0 {name=l10 lab=lim}
N 100 -140 360 -140 {lab=inp}
N 900 -140 640 -140 {lab=inn}
N 100 -20 460 -20 {lab=lat}
N 100 80 460 80 {lab=nbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MB1PP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2u/0.45u, switches
near vdda/2} 1050 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -300 0 0 {name=MB1PN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1u/0.45u} 1050 -330 0 0 0.2 0.2 {}
N 980 -400 960 -400 {lab=regp}
N 960 -400 960 -350 {lab=regp}
N 960 -350 960 -300 {lab=regp}
N 960 -300 980 -300 {lab=regp}
N 1020 -370 1020 -350 {lab=regp_b}
N 1020 -350 1020 -330 {lab=regp_b}
C {lab_pin.sym} 1020 -400 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 1020 -300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -400 0 0 {name=MB2PP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MB1PP} 1230 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -300 0 0 {name=MB2PN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MB1PN} 1230 -330 0 0 0.2 0.2 {}
N 1160 -400 1140 -400 {lab=regp_b}
N 1140 -400 1140 -350 {lab=regp_b}
N 1140 -350 1140 -300 {lab=regp_b}
N 1140 -300 1160 -300 {lab=regp_b}
N 1200 -370 1200 -350 {lab=outp}
N 1200 -350 1200 -330 {lab=outp}
C {lab_pin.sym} 1200 -400 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 1200 -300 0 1 {name=l14 lab=vss}
N 920 -350 960 -350 {lab=regp}
C {lab_pin.sym} 920 -350 0 0 {name=l15 lab=regp}
N 1020 -350 1140 -350 {lab=regp_b}
C {lab_wire.sym} 1080 -350 0 0 {name=l16 lab=regp_b}
N 1200 -350 1320 -350 {lab=outp}
C {lab_pin.sym} 1020 -270 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1200 -270 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -150 0 0 {name=MB1NP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MB1PP} 1050 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -50 0 0 {name=MB1NN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MB1PN} 1050 -80 0 0 0.2 0.2 {}
N 980 -150 960 -150 {lab=regn}
N 960 -150 960 -100 {lab=regn}
N 960 -100 960 -50 {lab=regn}
N 960 -50 980 -50 {lab=regn}
N 1020 -120 1020 -100 {lab=regn_b}
N 1020 -100 1020 -80 {lab=regn_b}
C {lab_pin.sym} 1020 -150 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 1020 -50 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -150 0 0 {name=MB2NP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MB1PP} 1230 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -50 0 0 {name=MB2NN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MB1PN} 1230 -80 0 0 0.2 0.2 {}
N 1160 -150 1140 -150 {lab=regn_b}
N 1140 -150 1140 -100 {lab=regn_b}
N 1140 -100 1140 -50 {lab=regn_b}
N 1140 -50 1160 -50 {lab=regn_b}
N 1200 -120 1200 -100 {lab=outn}
N 1200 -100 1200 -80 {lab=outn}
C {lab_pin.sym} 1200 -150 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1200 -50 0 1 {name=l22 lab=vss}
N 920 -100 960 -100 {lab=regn}
C {lab_pin.sym} 920 -100 0 0 {name=l23 lab=regn}
N 1020 -100 1140 -100 {lab=regn_b}
C {lab_wire.sym} 1080 -100 0 0 {name=l24 lab=regn_b}
N 1200 -100 1320 -100 {lab=outn}
C {lab_pin.sym} 1020 -180 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 1200 -180 0 0 {name=l26 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=MDP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1u/0.45u NAND, done
rises once one side falls} 1790 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -400 0 0 {name=MDP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MDP1} 1750 -362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -260 0 0 {name=MDN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MDP1} 1650 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -160 0 0 {name=MDN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MDP1} 1650 -190 0 0 0.2 0.2 {}
N 1620 -370 1620 -340 {lab=done}
N 1620 -340 1620 -290 {lab=done}
N 1740 -370 1740 -340 {lab=done}
N 1740 -340 1620 -340 {lab=done}
N 1740 -340 1820 -340 {lab=done}
N 1620 -230 1620 -190 {lab=dmid}
C {lab_wire.sym} 1620 -205 0 0 {name=l27 lab=dmid}
N 1580 -400 1560 -400 {lab=outp}
N 1560 -400 1560 -330 {lab=outp}
N 1560 -330 1560 -260 {lab=outp}
N 1560 -260 1580 -260 {lab=outp}
C {lab_pin.sym} 1560 -330 0 0 {name=l28 lab=outp}
C {lab_pin.sym} 1700 -400 0 0 {name=l29 lab=outn}
N 1580 -160 1540 -160 {lab=outn}
C {lab_pin.sym} 1540 -160 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 1620 -400 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 1740 -400 0 1 {name=l32 lab=vdda}
C {lab_pin.sym} 1620 -260 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1620 -160 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 200 -400 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 300 -400 0 1 {name=l36 lab=vdda}
C {lab_pin.sym} 600 -400 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 700 -400 0 0 {name=l38 lab=vdda}
C {lab_pin.sym} 800 -400 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 400 -400 0 0 {name=l40 lab=vdda}
C {lab_pin.sym} 400 -260 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 600 -260 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 400 -140 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 600 -140 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 500 -20 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 500 80 0 1 {name=l46 lab=vss}
N 100 -480 200 -480 {lab=vdda}
N 200 -480 300 -480 {lab=vdda}
N 300 -480 400 -480 {lab=vdda}
N 400 -480 600 -480 {lab=vdda}
N 600 -480 700 -480 {lab=vdda}
N 700 -480 800 -480 {lab=vdda}
N 800 -480 1020 -480 {lab=vdda}
N 1020 -480 1200 -480 {lab=vdda}
N 1200 -480 1620 -480 {lab=vdda}
N 1620 -480 1740 -480 {lab=vdda}
N 200 -430 200 -480 {lab=vdda}
N 300 -430 300 -480 {lab=vdda}
N 400 -430 400 -480 {lab=vdda}
N 600 -430 600 -480 {lab=vdda}
N 700 -430 700 -480 {lab=vdda}
N 800 -430 800 -480 {lab=vdda}
N 1020 -430 1020 -480 {lab=vdda}
N 1200 -430 1200 -480 {lab=vdda}
N 1620 -430 1620 -480 {lab=vdda}
N 1740 -430 1740 -480 {lab=vdda}
N 100 160 500 160 {lab=vss}
N 500 160 1020 160 {lab=vss}
N 1020 160 1200 160 {lab=vss}
N 1200 160 1620 160 {lab=vss}
N 500 110 500 160 {lab=vss}
N 1020 -20 1020 160 {lab=vss}
N 1200 -20 1200 160 {lab=vss}
N 1620 -130 1620 160 {lab=vss}
