v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -660 0 0 {name=p2 lab=inn}
C {ipin.sym} -500 -620 0 0 {name=p3 lab=lat}
C {opin.sym} -500 -580 0 0 {name=p4 lab=outp}
C {opin.sym} -500 -540 0 0 {name=p5 lab=outn}
C {opin.sym} -500 -500 0 0 {name=p6 lab=done}
C {ipin.sym} -500 -460 0 0 {name=p7 lab=nbias}
C {iopin.sym} -500 -420 0 0 {name=p8 lab=vdda}
C {iopin.sym} -500 -380 0 0 {name=p9 lab=vss}
T {RESET} -100 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MRP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l1 lab=regp}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=lat}
C {lab_pin.sym} 20 -730 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdda}
T {1u/0.45u, reset
to vdda while lat is low} 45 -725 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -700 0 0 {name=MRN l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -670 0 1 {name=l5 lab=regn}
C {lab_pin.sym} 330 -700 0 0 {name=l6 lab=lat}
C {lab_pin.sym} 370 -730 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 370 -700 0 1 {name=l8 lab=vdda}
T {as MRP} 395 -725 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -700 0 0 {name=MRXP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -670 0 1 {name=l9 lab=xp}
C {lab_pin.sym} 680 -700 0 0 {name=l10 lab=lat}
C {lab_pin.sym} 720 -730 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 720 -700 0 1 {name=l12 lab=vdda}
T {as MRP} 745 -725 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -700 0 0 {name=MRXN l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -670 0 1 {name=l13 lab=xn}
C {lab_pin.sym} 1030 -700 0 0 {name=l14 lab=lat}
C {lab_pin.sym} 1070 -730 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 1070 -700 0 1 {name=l16 lab=vdda}
T {as MRP} 1095 -725 0 0 0.25 0.25 {}
T {CROSS-COUPLED PAIRS} -100 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -450 0 0 {name=MPP l=0.6u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -420 0 1 {name=l17 lab=regp}
C {lab_pin.sym} -20 -450 0 0 {name=l18 lab=regn}
C {lab_pin.sym} 20 -480 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 20 -450 0 1 {name=l20 lab=vdda}
T {4u/0.6u, sized
for latch offset} 45 -475 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -450 0 0 {name=MPN l=0.6u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -420 0 1 {name=l21 lab=regn}
C {lab_pin.sym} 480 -450 0 0 {name=l22 lab=regp}
C {lab_pin.sym} 520 -480 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 520 -450 0 1 {name=l24 lab=vdda}
T {as MPP} 545 -475 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -310 0 0 {name=MNP l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -340 0 1 {name=l25 lab=regp}
C {lab_pin.sym} -20 -310 0 0 {name=l26 lab=regn}
C {lab_pin.sym} 20 -280 0 1 {name=l27 lab=xp}
C {lab_pin.sym} 20 -310 0 1 {name=l28 lab=vss}
T {4u/0.6u, sized
for latch offset} 45 -335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -310 0 0 {name=MNN l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -340 0 1 {name=l29 lab=regn}
C {lab_pin.sym} 480 -310 0 0 {name=l30 lab=regp}
C {lab_pin.sym} 520 -280 0 1 {name=l31 lab=xn}
C {lab_pin.sym} 520 -310 0 1 {name=l32 lab=vss}
T {as MNP} 545 -335 0 0 0.25 0.25 {}
T {INPUT PAIR AND TAIL} -100 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -90 0 0 {name=MIP l=0.6u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l33 lab=xp}
C {lab_pin.sym} -20 -90 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 20 -60 0 1 {name=l35 lab=src}
C {lab_pin.sym} 20 -90 0 1 {name=l36 lab=vss}
T {16u/0.6u, 9.6 um2 for offset,
near 0.2 V overdrive at 30 uA} 45 -115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -90 0 0 {name=MIN l=0.6u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -120 0 1 {name=l37 lab=xn}
C {lab_pin.sym} 480 -90 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 520 -60 0 1 {name=l39 lab=src}
C {lab_pin.sym} 520 -90 0 1 {name=l40 lab=vss}
T {as MIP} 545 -115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=MCK l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l41 lab=src}
C {lab_pin.sym} -20 50 0 0 {name=l42 lab=lat}
C {lab_pin.sym} 20 80 0 1 {name=l43 lab=lim}
C {lab_pin.sym} 20 50 0 1 {name=l44 lab=vss}
T {4u/0.45u, fires on lat} 45 25 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=MLIM l=1u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l45 lab=lim}
C {lab_pin.sym} -20 180 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 20 210 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 180 0 1 {name=l48 lab=vss}
T {4u/1u x 8 from nbias, limits
the tail to about 55 uA} 45 155 0 0 0.25 0.25 {}
T {OUTPUT BUFFERS} 1200 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -450 0 0 {name=MB1PP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -420 0 1 {name=l49 lab=regp_b}
C {lab_pin.sym} 1280 -450 0 0 {name=l50 lab=regp}
C {lab_pin.sym} 1320 -480 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 1320 -450 0 1 {name=l52 lab=vdda}
T {2u/0.45u, switches
near vdda/2} 1345 -475 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -350 0 0 {name=MB1PN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -380 0 1 {name=l53 lab=regp_b}
C {lab_pin.sym} 1280 -350 0 0 {name=l54 lab=regp}
C {lab_pin.sym} 1320 -320 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1320 -350 0 1 {name=l56 lab=vss}
T {1u/0.45u} 1345 -375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -220 0 0 {name=MB2PP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -190 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 1280 -220 0 0 {name=l58 lab=regp_b}
C {lab_pin.sym} 1320 -250 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 1320 -220 0 1 {name=l60 lab=vdda}
T {as MB1PP} 1345 -245 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -120 0 0 {name=MB2PN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -150 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 1280 -120 0 0 {name=l62 lab=regp_b}
C {lab_pin.sym} 1320 -90 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1320 -120 0 1 {name=l64 lab=vss}
T {as MB1PN} 1345 -145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -450 0 0 {name=MB1NP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -420 0 1 {name=l65 lab=regn_b}
C {lab_pin.sym} 1880 -450 0 0 {name=l66 lab=regn}
C {lab_pin.sym} 1920 -480 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 1920 -450 0 1 {name=l68 lab=vdda}
T {as MB1PP} 1945 -475 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -350 0 0 {name=MB1NN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -380 0 1 {name=l69 lab=regn_b}
C {lab_pin.sym} 1880 -350 0 0 {name=l70 lab=regn}
C {lab_pin.sym} 1920 -320 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1920 -350 0 1 {name=l72 lab=vss}
T {as MB1PN} 1945 -375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -220 0 0 {name=MB2NP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -190 0 1 {name=l73 lab=outn}
C {lab_pin.sym} 1880 -220 0 0 {name=l74 lab=regn_b}
C {lab_pin.sym} 1920 -250 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 1920 -220 0 1 {name=l76 lab=vdda}
T {as MB1PP} 1945 -245 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -120 0 0 {name=MB2NN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -150 0 1 {name=l77 lab=outn}
C {lab_pin.sym} 1880 -120 0 0 {name=l78 lab=regn_b}
C {lab_pin.sym} 1920 -90 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1920 -120 0 1 {name=l80 lab=vss}
T {as MB1PN} 1945 -145 0 0 0.25 0.25 {}
T {DONE} -100 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 410 0 0 {name=MDP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 440 0 1 {name=l81 lab=done}
C {lab_pin.sym} -20 410 0 0 {name=l82 lab=outp}
C {lab_pin.sym} 20 380 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 20 410 0 1 {name=l84 lab=vdda}
T {1u/0.45u NAND, done
rises once one side falls} 45 385 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 410 0 0 {name=MDP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 440 0 1 {name=l85 lab=done}
C {lab_pin.sym} 480 410 0 0 {name=l86 lab=outn}
C {lab_pin.sym} 520 380 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 520 410 0 1 {name=l88 lab=vdda}
T {as MDP1} 545 385 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 530 0 0 {name=MDN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 500 0 1 {name=l89 lab=done}
C {lab_pin.sym} -20 530 0 0 {name=l90 lab=outp}
C {lab_pin.sym} 20 560 0 1 {name=l91 lab=dmid}
C {lab_pin.sym} 20 530 0 1 {name=l92 lab=vss}
T {as MDP1} 45 505 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 630 0 0 {name=MDN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 600 0 1 {name=l93 lab=dmid}
C {lab_pin.sym} -20 630 0 0 {name=l94 lab=outn}
C {lab_pin.sym} 20 660 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l96 lab=vss}
T {as MDP1} 45 605 0 0 0.25 0.25 {}
T {Generated by xschem/draw/comparator_cells.py (make schematics). Edit the script, not this file.} -500 -1200 0 0 0.3 0.3 {}
