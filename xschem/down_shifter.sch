v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 140 -120 0 0 {name=p1 lab=inp}
C {ipin.sym} 140 -20 0 0 {name=p2 lab=inn}
C {opin.sym} 780 -230 0 0 {name=p3 lab=outp}
C {opin.sym} 980 -230 0 0 {name=p4 lab=outn}
C {iopin.sym} 140 40 0 0 {name=p5 lab=vdd}
C {iopin.sym} 140 80 0 0 {name=p6 lab=vdda}
C {iopin.sym} 140 120 0 0 {name=p7 lab=vss}
T {LEVEL SHIFT} 160 -440 0 0 0.4 0.4 {}
T {OUTPUT INVERTERS} 640 -440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 1 {name=MUP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.15u/1u, the long L limits
the reset current to about 5 uA a side} 60 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MUN l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MUP} 545 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -120 0 0 {name=MDP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.5u/0.45u,
both on in reset} 120 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -120 0 0 {name=MDN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MDP} 545 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -300 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 520 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 280 -120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 520 -120 0 1 {name=l4 lab=vss}
N 280 -270 280 -230 {lab=hp}
N 280 -230 280 -150 {lab=hp}
N 280 -230 440 -230 {lab=hp}
N 440 -230 440 -300 {lab=hp}
N 440 -300 480 -300 {lab=hp}
N 520 -270 520 -210 {lab=hn}
N 520 -210 520 -150 {lab=hn}
N 520 -210 360 -210 {lab=hn}
N 360 -210 360 -300 {lab=hn}
N 360 -300 320 -300 {lab=hn}
N 520 -150 520 -150 {lab=hn}
N 140 -120 240 -120 {lab=inp}
N 140 -20 460 -20 {lab=inn}
N 460 -20 460 -120 {lab=inn}
N 460 -120 480 -120 {lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MOPP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.6u/0.13u} 750 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 0 {name=MOPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3u/0.13u} 750 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MONP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MOPP} 950 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -160 0 0 {name=MONN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MOPN} 950 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -300 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 720 -160 0 1 {name=l6 lab=vss}
N 680 -300 660 -300 {lab=hp}
N 660 -300 660 -230 {lab=hp}
N 660 -230 660 -160 {lab=hp}
N 660 -160 680 -160 {lab=hp}
N 720 -270 720 -230 {lab=outp}
N 720 -230 720 -190 {lab=outp}
C {lab_pin.sym} 920 -300 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 920 -160 0 1 {name=l8 lab=vss}
N 880 -300 860 -300 {lab=hn}
N 860 -300 860 -230 {lab=hn}
N 860 -230 860 -160 {lab=hn}
N 860 -160 880 -160 {lab=hn}
N 920 -270 920 -230 {lab=outn}
N 920 -230 920 -190 {lab=outn}
N 440 -230 660 -230 {lab=hp}
N 520 -210 560 -210 {lab=hn}
N 560 -210 560 -250 {lab=hn}
N 560 -250 840 -250 {lab=hn}
N 840 -250 840 -230 {lab=hn}
N 840 -230 860 -230 {lab=hn}
N 720 -230 780 -230 {lab=outp}
N 920 -230 980 -230 {lab=outn}
N 140 -380 280 -380 {lab=vdd}
N 280 -380 520 -380 {lab=vdd}
N 520 -380 720 -380 {lab=vdd}
N 720 -380 920 -380 {lab=vdd}
N 280 -330 280 -380 {lab=vdd}
N 520 -330 520 -380 {lab=vdd}
N 720 -330 720 -380 {lab=vdd}
N 920 -330 920 -380 {lab=vdd}
C {lab_pin.sym} 140 -380 0 0 {name=l9 lab=vdd}
N 200 -60 280 -60 {lab=vss}
N 280 -60 520 -60 {lab=vss}
N 520 -60 720 -60 {lab=vss}
N 720 -60 920 -60 {lab=vss}
N 280 -90 280 -60 {lab=vss}
N 520 -90 520 -60 {lab=vss}
N 720 -130 720 -60 {lab=vss}
N 920 -130 920 -60 {lab=vss}
C {lab_pin.sym} 200 -60 0 0 {name=l10 lab=vss}
C {lab_wire.sym} 280 -250 0 0 {name=l11 lab=hp}
C {lab_wire.sym} 520 -250 0 0 {name=l12 lab=hn}
T {vdda is on the port list only} 180 70 0 0 0.2 0.2 {}
