v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -460 0 0 {name=p2 lab=inn}
C {opin.sym} -500 -420 0 0 {name=p3 lab=outp}
C {opin.sym} -500 -380 0 0 {name=p4 lab=outn}
C {iopin.sym} -500 -340 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 -300 0 0 {name=p6 lab=vdda}
C {iopin.sym} -500 -260 0 0 {name=p7 lab=vss}
T {LEVEL SHIFT} -100 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MUP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l1 lab=hp}
C {lab_pin.sym} -20 -480 0 0 {name=l2 lab=hn}
C {lab_pin.sym} 20 -510 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -480 0 1 {name=l4 lab=vdd}
T {0.15u/1u, the long L limits the
reset current to about 5 uA a side} 45 -505 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -480 0 0 {name=MUN l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -450 0 1 {name=l5 lab=hn}
C {lab_pin.sym} 580 -480 0 0 {name=l6 lab=hp}
C {lab_pin.sym} 620 -510 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 620 -480 0 1 {name=l8 lab=vdd}
T {as MUP} 645 -505 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -340 0 0 {name=MDP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l9 lab=hp}
C {lab_pin.sym} -20 -340 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 -310 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -340 0 1 {name=l12 lab=vss}
T {0.5u/0.45u, both on in reset} 45 -365 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -340 0 0 {name=MDN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l13 lab=hn}
C {lab_pin.sym} 580 -340 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 620 -310 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 -340 0 1 {name=l16 lab=vss}
T {as MDP} 645 -365 0 0 0.25 0.25 {}
T {OUTPUT INVERTERS} -100 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -90 0 0 {name=MOPP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l17 lab=outp}
C {lab_pin.sym} -20 -90 0 0 {name=l18 lab=hp}
C {lab_pin.sym} 20 -120 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 -90 0 1 {name=l20 lab=vdd}
T {0.6u/0.13u} 45 -115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 10 0 0 {name=MOPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -20 0 1 {name=l21 lab=outp}
C {lab_pin.sym} -20 10 0 0 {name=l22 lab=hp}
C {lab_pin.sym} 20 40 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 10 0 1 {name=l24 lab=vss}
T {0.3u/0.13u} 45 -15 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -90 0 0 {name=MONP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -60 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 580 -90 0 0 {name=l26 lab=hn}
C {lab_pin.sym} 620 -120 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 -90 0 1 {name=l28 lab=vdd}
T {as MOPP} 645 -115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 10 0 0 {name=MONN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -20 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 580 10 0 0 {name=l30 lab=hn}
C {lab_pin.sym} 620 40 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 10 0 1 {name=l32 lab=vss}
T {as MOPN} 645 -15 0 0 0.25 0.25 {}
T {WIRING ESTIMATES} -100 150 0 0 0.4 0.4 {}
C {capa.sym} 0 250 0 0 {name=cw_hp m=1 value=3f}
C {lab_pin.sym} 0 220 0 1 {name=l33 lab=hp}
C {lab_pin.sym} 0 280 0 1 {name=l34 lab=vss}
C {capa.sym} 120 250 0 0 {name=cw_hn m=1 value=3f}
C {lab_pin.sym} 120 220 0 1 {name=l35 lab=hn}
C {lab_pin.sym} 120 280 0 1 {name=l36 lab=vss}
C {capa.sym} 240 250 0 0 {name=cw_outp m=1 value=10f}
C {lab_pin.sym} 240 220 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 240 280 0 1 {name=l38 lab=vss}
C {capa.sym} 360 250 0 0 {name=cw_outn m=1 value=10f}
C {lab_pin.sym} 360 220 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 360 280 0 1 {name=l40 lab=vss}
