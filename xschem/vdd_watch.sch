v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDD AGAINST VREF} 120 -420 0 0 0.4 0.4 {}
T {0.5u/20u, gate on vss: about 1 uA
of tail at 3.3 V, with no bias needed
while ibias is still absent} 340 -340 0 0 0.25 0.25 {}
T {5u/2u against 4u/2u: vdd_ok rises
at vdd = vref + 20 to 30 mV. 2u x 2u
keeps the offset sigma near 1.6 mV} -60 -110 0 0 0.25 0.25 {}
T {1u/2u joins the vref side while vdd_ok
is high: vdd_ok falls 20 to 30 mV lower,
near 1.0 V, where the 22 drivers
leak under 1 uA at ff_hot} 740 -190 0 0 0.25 0.25 {}
T {1u/4u mirror: long L for a
quiet, well-matched load} 260 110 0 0 0.25 0.25 {}
T {GAIN} 840 -420 0 0 0.4 0.4 {}
T {1u/1u against a weak 0.3u/20u load:
switches once a passes the NMOS
threshold, well inside its swing
from 0 V to the tail level} 940 110 0 0 0.25 0.25 {}
T {AND WITH VDD_UP} 1060 -420 0 0 0.4 0.4 {}
T {up is vdd_up from the up_shifter on vdd, whose
leaker holds vdd_ok low while vdd is absent and
vref may be absent too} 1140 190 0 0 0.25 0.25 {}
T {OUTPUT} 1360 -420 0 0 0.4 0.4 {}
T {0.15u/4u up, about 2 us to 90%:
the rails charge from vref slowly.
0.3u/1u down, about 100 ns: the
switches open before the drivers
stop holding, with a gentler kick
from their gate charge} 1440 -160 0 0 0.25 0.25 {}
N 320 -270 320 -220 {lab=tail}
N 200 -220 320 -220 {lab=tail}
N 320 -220 500 -220 {lab=tail}
N 500 -220 680 -220 {lab=tail}
N 200 -220 200 -180 {lab=tail}
N 500 -220 500 -180 {lab=tail}
N 680 -220 680 -180 {lab=tail}
N 0 -150 160 -150 {lab=vdd}
N 540 -150 620 -150 {lab=vref}
N 620 -260 620 -150 {lab=vref}
N 200 -120 200 -60 {lab=a}
N 200 -60 200 30 {lab=a}
N 500 -120 500 0 {lab=b}
N 500 0 500 30 {lab=b}
N 680 -120 680 -70 {lab=hyst}
N 680 -10 680 0 {lab=b}
N 500 0 680 0 {lab=b}
N 240 60 460 60 {lab=b}
N 460 0 460 60 {lab=b}
N 460 0 500 0 {lab=b}
N 920 -30 920 0 {lab=a_b}
N 920 0 920 30 {lab=a_b}
N 920 0 1000 0 {lab=a_b}
N 1000 -60 1000 0 {lab=a_b}
N 1000 0 1000 40 {lab=a_b}
N 1000 -60 1080 -60 {lab=a_b}
N 1000 40 1080 40 {lab=a_b}
N 1120 -30 1120 -10 {lab=ok_b}
N 1270 -30 1270 -10 {lab=ok_b}
N 1120 -10 1270 -10 {lab=ok_b}
N 1120 -10 1120 10 {lab=ok_b}
N 1120 70 1120 110 {lab=nand_mid}
N 1270 -10 1340 -10 {lab=ok_b}
N 1340 -60 1340 -10 {lab=ok_b}
N 1340 -10 1340 40 {lab=ok_b}
N 1340 -60 1380 -60 {lab=ok_b}
N 1340 40 1380 40 {lab=ok_b}
N 1420 -30 1420 -10 {lab=ok}
N 1420 -10 1420 10 {lab=ok}
N 1420 -10 1560 -10 {lab=ok}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MT l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 -300 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 -300 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -150 0 0 {name=MA l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -150 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -150 0 1 {name=MB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -150 0 0 {name=l5 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -150 0 1 {name=MH l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -150 0 0 {name=l6 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -40 0 1 {name=MS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -40 0 0 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 -40 0 1 {name=l8 sig_type=std_logic lab=ok_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 60 0 1 {name=MLA l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 60 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 90 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 60 0 0 {name=MLB l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 60 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 90 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -60 0 1 {name=l13 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -60 0 0 {name=MGP l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 -60 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 -60 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 60 0 0 {name=MGN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 60 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 60 0 0 {name=l19 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -60 0 0 {name=MNP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 -60 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -60 0 0 {name=MNP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -90 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1270 -60 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1230 -60 0 0 {name=l24 sig_type=std_logic lab=up}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 40 0 0 {name=MNN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 40 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 140 0 0 {name=MNN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 140 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 170 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 140 0 0 {name=l28 sig_type=std_logic lab=up}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -60 0 0 {name=MOP l=4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 -60 0 1 {name=l30 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 40 0 0 {name=MON l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 40 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 70 0 1 {name=l32 sig_type=std_logic lab=vss}
C {iopin.sym} 0 -150 0 1 {name=p1 lab=vdd}
C {ipin.sym} 620 -260 0 0 {name=p2 lab=vref}
C {ipin.sym} 1000 260 0 0 {name=p3 lab=up}
C {opin.sym} 1560 -10 0 0 {name=p4 lab=ok}
C {iopin.sym} 0 300 0 1 {name=p5 lab=vdda}
C {iopin.sym} 0 340 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 720 -150 0 1 {name=l33 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1340 -60 0 0 {name=l34 sig_type=std_logic lab=ok_b}
C {lab_pin.sym} 320 -220 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 460 0 0 0 {name=l36 sig_type=std_logic lab=b}
C {lab_pin.sym} 680 -70 0 0 {name=l37 sig_type=std_logic lab=hyst}
C {lab_pin.sym} 1000 0 0 1 {name=l38 sig_type=std_logic lab=a_b}
C {lab_pin.sym} 1120 70 0 0 {name=l39 sig_type=std_logic lab=nand_mid}
