v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 560 -360 0 0 {name=p1 lab=inp}
C {ipin.sym} 1440 -360 2 0 {name=p2 lab=inn}
C {ipin.sym} 420 -1000 0 0 {name=p3 lab=pre_en}
C {ipin.sym} 1600 -160 0 0 {name=p4 lab=lat}
C {ipin.sym} 1600 -330 0 0 {name=p5 lab=done}
C {opin.sym} 1380 -660 0 0 {name=p6 lab=outp}
C {opin.sym} 620 -660 2 0 {name=p7 lab=outn}
C {ipin.sym} 420 -960 0 0 {name=p8 lab=nb_tail}
C {ipin.sym} 420 -920 0 0 {name=p9 lab=nb_keep}
C {ipin.sym} 420 -880 0 0 {name=p10 lab=nb_ramp}
C {ipin.sym} 420 -840 0 0 {name=p11 lab=vpark}
C {ipin.sym} 420 -800 0 0 {name=p12 lab=vcasc}
C {iopin.sym} 560 -1000 2 0 {name=p13 lab=vdda}
C {iopin.sym} 560 40 2 0 {name=p14 lab=vss}
T {CASCODES AND LOADS} 560 -1100 0 0 0.4 0.4 {}
T {INPUT PAIR} 380 -420 0 0 0.4 0.4 {}
T {TAIL AND STEERING} 380 -190 0 0 0.4 0.4 {}
T {SETTLE TIMER} 1640 -660 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 800 -880 0 0 {name=RLP w=1e-6 l=95.6e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
T {rppd 1u x 4 x 95.6u, 100 k:
0.4 V at 4 uA, A0 about 15 at tt} 815 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -880 0 0 {name=RLN w=1e-6 l=95.6e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
T {as RLP} 1215 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -920 0 0 {name=MRSN l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MRSP} 560 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -920 0 1 {name=MRSP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1u/0.45u output resets to vdda while run
is low: the latch's reset kicks both outputs
up by up to 0.4 V through its input pair} 1370 -960 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -920 0 0 {name=l1 lab=run}
C {lab_pin.sym} 1340 -920 0 1 {name=l2 lab=run}
C {lab_pin.sym} 700 -920 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 1300 -920 0 0 {name=l4 lab=vdda}
N 800 -850 800 -840 {lab=outn}
N 800 -840 800 -800 {lab=outn}
N 800 -800 800 -720 {lab=outn}
N 800 -720 800 -660 {lab=outn}
N 700 -890 700 -840 {lab=outn}
N 700 -840 800 -840 {lab=outn}
N 1200 -850 1200 -840 {lab=outp}
N 1200 -840 1200 -800 {lab=outp}
N 1200 -800 1200 -720 {lab=outp}
N 1200 -720 1200 -660 {lab=outp}
N 1300 -890 1300 -840 {lab=outp}
N 1300 -840 1200 -840 {lab=outp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -780 3 0 {name=MEQ1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1u/0.45u equaliser, on
while pre_en or run is low} 900 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -700 3 0 {name=MEQ2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MEQ1} 1035 -695 0 0 0.2 0.2 {}
N 800 -800 970 -800 {lab=outn}
N 1030 -800 1200 -800 {lab=outp}
C {lab_pin.sym} 1000 -760 0 1 {name=l5 lab=pre_en}
C {lab_pin.sym} 1000 -800 0 1 {name=l6 lab=vdda}
N 800 -720 970 -720 {lab=outn}
N 1030 -720 1200 -720 {lab=outp}
C {lab_pin.sym} 1000 -680 0 1 {name=l7 lab=run}
C {lab_pin.sym} 1000 -720 0 1 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -600 0 0 {name=MCP l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4u/0.5u cascode,
collector at vcm + 0.3 V} 560 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -600 0 1 {name=MCN l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MCP} 1255 -580 0 0 0.2 0.2 {}
N 800 -660 800 -630 {lab=outn}
N 1200 -660 1200 -630 {lab=outp}
C {lab_pin.sym} 760 -600 0 0 {name=l9 lab=vcasc}
C {lab_pin.sym} 1240 -600 0 1 {name=l10 lab=vcasc}
C {lab_pin.sym} 800 -600 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1200 -600 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -620 0 0 {name=CLP model=cap_cmim w=9.2e-6 l=9.2e-6 m=1 spiceprefix=X}
T {128 fF: A0 CL about
1.8 pF at ff_hot} 560 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -620 0 0 {name=CLN model=cap_cmim w=9.2e-6 l=9.2e-6 m=1 spiceprefix=X}
T {as CLP} 1310 -600 0 0 0.2 0.2 {}
N 800 -660 700 -660 {lab=outn}
N 700 -660 700 -650 {lab=outn}
N 700 -660 620 -660 {lab=outn}
N 1200 -660 1300 -660 {lab=outp}
N 1300 -660 1300 -650 {lab=outp}
N 1300 -660 1380 -660 {lab=outp}
C {lab_pin.sym} 700 -590 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1300 -590 0 1 {name=l14 lab=vss}
N 800 -570 800 -540 {lab=colp}
N 800 -540 800 -500 {lab=colp}
N 800 -500 800 -460 {lab=colp}
N 1200 -570 1200 -540 {lab=coln}
N 1200 -540 1200 -500 {lab=coln}
N 1200 -500 1200 -460 {lab=coln}
C {lab_wire.sym} 800 -520 0 0 {name=l15 lab=colp}
C {lab_wire.sym} 1200 -520 0 0 {name=l16 lab=coln}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -520 1 1 {name=MEQC1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1u/0.45u collector equaliser:
the collectors keep the last
decision otherwise (code 767 read 768)} 1330 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -440 1 1 {name=MEQC2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MEQC1} 1035 -435 0 0 0.2 0.2 {}
N 800 -540 970 -540 {lab=colp}
N 1030 -540 1200 -540 {lab=coln}
C {lab_pin.sym} 1000 -500 0 1 {name=l17 lab=pre_en}
C {lab_pin.sym} 1000 -540 0 1 {name=l18 lab=vdda}
N 800 -460 970 -460 {lab=colp}
N 1030 -460 1200 -460 {lab=coln}
C {lab_pin.sym} 1000 -420 0 1 {name=l19 lab=run}
C {lab_pin.sym} 1000 -460 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -440 0 0 {name=MKP l=8u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.8u/8u keep-alive,
about 0.2 uA} 560 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -440 0 1 {name=MKN l=8u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MKP} 1345 -420 0 0 0.2 0.2 {}
N 700 -470 700 -500 {lab=colp}
N 700 -500 800 -500 {lab=colp}
N 1300 -470 1300 -500 {lab=coln}
N 1300 -500 1200 -500 {lab=coln}
C {lab_pin.sym} 660 -440 0 0 {name=l21 lab=nb_keep}
C {lab_pin.sym} 1340 -440 0 1 {name=l22 lab=nb_keep}
C {lab_pin.sym} 700 -410 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1300 -410 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 700 -440 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1300 -440 0 0 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 -360 0 0 {name=QP[32:1] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {npn13G2 Nx=1, 32 a side, one
instance a unit, so that every
unit draws its own area. selft=0:
at 125 nA a unit the self-heating
is far below 1 K} 560 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1220 -360 0 1 {name=QN[32:1] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {as QP} 1255 -340 0 0 0.2 0.2 {}
N 800 -460 800 -390 {lab=colp}
N 1200 -460 1200 -390 {lab=coln}
C {lab_pin.sym} 800 -360 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1200 -360 0 0 {name=l28 lab=vss}
N 560 -360 760 -360 {lab=inp}
N 1440 -360 1240 -360 {lab=inn}
N 800 -330 800 -300 {lab=emit}
N 800 -300 1000 -300 {lab=emit}
N 1200 -330 1200 -300 {lab=emit}
N 1200 -300 1120 -300 {lab=emit}
N 1120 -300 1000 -300 {lab=emit}
C {lab_wire.sym} 900 -300 0 0 {name=l29 lab=emit}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -240 0 0 {name=MON1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1u/0.45u switches: tail into the
pair while pre_en and run are high} 600 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -150 0 0 {name=MON2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MON1} 880 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -40 0 0 {name=MT l=2u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {4 units of the 2 uA
reference, 8 uA} 780 -30 0 0 0.2 0.2 {}
N 1000 -300 1000 -270 {lab=emit}
N 1000 -210 1000 -180 {lab=on}
C {lab_wire.sym} 1000 -195 0 0 {name=l30 lab=on}
N 1000 -120 1000 -95 {lab=tail}
N 1000 -95 1000 -70 {lab=tail}
C {lab_pin.sym} 960 -240 0 0 {name=l31 lab=pre_en}
C {lab_pin.sym} 960 -150 0 0 {name=l32 lab=run}
C {lab_pin.sym} 960 -40 0 0 {name=l33 lab=nb_tail}
C {lab_pin.sym} 1000 -240 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1000 -150 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1000 -40 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -240 0 0 {name=MKE l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.5u/8u, about 0.1 uA:
holds the emitter while
the tail is off} 1145 -270 0 0 0.2 0.2 {}
N 1120 -270 1120 -300 {lab=emit}
C {lab_pin.sym} 1080 -240 0 0 {name=l37 lab=nb_keep}
C {lab_pin.sym} 1120 -210 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1120 -240 0 1 {name=l39 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -125 0 1 {name=MDUMP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4u/0.45u dump: the tail current flows here while run is low.
With its gate at vcm the tail parks 0.13 to 0.22 V under
its running level, so the pair conducts at once on release} 1080 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -155 0 0 {name=l40 lab=vdda}
C {lab_pin.sym} 1120 -125 0 0 {name=l41 lab=vss}
N 1120 -95 1000 -95 {lab=tail}
C {lab_wire.sym} 1060 -95 0 0 {name=l42 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -200 0 0 {name=MPKP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1u/0.45u: dump gate
at vpark while run is low} 1325 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -80 0 0 {name=MPKN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1u/0.45u: dump off
while run is high} 1325 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -230 0 1 {name=l43 lab=vpark}
C {lab_pin.sym} 1300 -200 0 1 {name=l44 lab=vdda}
C {lab_pin.sym} 1300 -80 0 1 {name=l45 lab=vss}
N 1300 -170 1300 -125 {lab=park_g}
N 1300 -125 1300 -110 {lab=park_g}
N 1160 -125 1300 -125 {lab=park_g}
C {lab_wire.sym} 1230 -125 0 0 {name=l46 lab=park_g}
N 1260 -200 1240 -200 {lab=run}
N 1240 -200 1240 -140 {lab=run}
N 1240 -140 1240 -80 {lab=run}
N 1240 -80 1260 -80 {lab=run}
N 1240 -140 1220 -140 {lab=run}
C {lab_pin.sym} 1220 -140 0 0 {name=l47 lab=run}
T {run rises a fixed ramp time after pre_en has risen and lat has fallen, so the pair starts from balance
once the DAC has settled. It falls within three gate delays of done, so the tail still stops at the decision.} 1640 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -400 0 0 {name=MHP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1u/0.45u, done_b NAND of done and lat: the ramp starts as lat falls, not when the latch
has reset, as it does from pre_en at the MSB} 1640 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -400 0 0 {name=MHP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MHP1} 1845 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -260 0 0 {name=MHN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1u/0.45u
series pair} 1745 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -160 0 0 {name=MHN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MHN1} 1745 -150 0 0 0.2 0.2 {}
N 1720 -370 1720 -330 {lab=done_b}
N 1720 -330 1720 -290 {lab=done_b}
N 1840 -370 1840 -330 {lab=done_b}
N 1840 -330 1720 -330 {lab=done_b}
N 1720 -230 1720 -190 {lab=hold_m}
C {lab_wire.sym} 1720 -205 0 0 {name=l48 lab=hold_m}
N 1680 -400 1660 -400 {lab=done}
N 1660 -400 1660 -330 {lab=done}
N 1660 -330 1660 -260 {lab=done}
N 1660 -260 1680 -260 {lab=done}
N 1600 -330 1660 -330 {lab=done}
C {lab_pin.sym} 1800 -400 0 0 {name=l49 lab=lat}
N 1600 -160 1680 -160 {lab=lat}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -400 0 0 {name=MRP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1u/0.45u, resets the ramp
while pre_en is low, or while
done and lat are high} 2165 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -400 0 0 {name=MRP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MRP1} 2145 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -260 0 0 {name=MRN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1u/0.45u
series switches} 2045 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -160 0 0 {name=MRN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MRN1} 2045 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -60 0 0 {name=MRL l=2u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {4 units of the 2 uA
reference: the ramp current} 2045 -50 0 0 0.2 0.2 {}
N 2020 -370 2020 -330 {lab=ramp}
N 2020 -330 2020 -290 {lab=ramp}
N 2140 -370 2140 -330 {lab=ramp}
N 2140 -330 2020 -330 {lab=ramp}
N 2020 -230 2020 -190 {lab=ramp_m1}
C {lab_wire.sym} 2020 -205 0 0 {name=l50 lab=ramp_m1}
N 2020 -130 2020 -90 {lab=ramp_m2}
C {lab_wire.sym} 2020 -105 0 0 {name=l51 lab=ramp_m2}
C {lab_pin.sym} 1980 -400 0 0 {name=l52 lab=pre_en}
C {lab_pin.sym} 1980 -260 0 0 {name=l53 lab=pre_en}
C {lab_pin.sym} 1980 -60 0 0 {name=l54 lab=nb_ramp}
N 1840 -330 1900 -330 {lab=done_b}
N 1900 -330 1900 -160 {lab=done_b}
N 1900 -160 1980 -160 {lab=done_b}
N 1900 -330 1900 -460 {lab=done_b}
N 1900 -460 2080 -460 {lab=done_b}
N 2080 -460 2080 -400 {lab=done_b}
N 2080 -400 2100 -400 {lab=done_b}
C {lab_wire.sym} 1870 -330 0 0 {name=l55 lab=done_b}
C {sg13g2_pr/cap_cmim.sym} 2260 -280 0 0 {name=CR model=cap_cmim w=2.4e-6 l=2.4e-6 m=1 spiceprefix=X}
T {9 fF: with the drawn ramp
wiring (18 fF) and the devices,
about 10 ns from the falling
edge to run at 8 uA} 2160 -210 0 0 0.2 0.2 {}
N 2140 -330 2260 -330 {lab=ramp}
N 2260 -330 2260 -310 {lab=ramp}
C {lab_pin.sym} 2260 -250 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -400 0 0 {name=MRIP l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {P 0.5u/2u: limits the
crossing current while
the ramp falls slowly} 2445 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -260 0 0 {name=MRIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.5u/0.45u} 2445 -250 0 0 0.2 0.2 {}
N 2260 -330 2340 -330 {lab=ramp}
N 2380 -400 2340 -400 {lab=ramp}
N 2340 -400 2340 -330 {lab=ramp}
N 2340 -330 2340 -260 {lab=ramp}
N 2340 -260 2380 -260 {lab=ramp}
C {lab_wire.sym} 2200 -330 0 0 {name=l57 lab=ramp}
N 2420 -370 2420 -330 {lab=run}
N 2420 -330 2420 -290 {lab=run}
N 2420 -330 2500 -330 {lab=run}
C {lab_pin.sym} 2500 -330 0 1 {name=l58 lab=run}
C {lab_pin.sym} 1720 -400 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 1840 -400 0 1 {name=l60 lab=vdda}
C {lab_pin.sym} 2020 -400 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 2140 -400 0 1 {name=l62 lab=vdda}
C {lab_pin.sym} 2420 -400 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 1720 -260 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1720 -160 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2020 -260 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 2020 -160 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2020 -60 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 2420 -260 0 1 {name=l69 lab=vss}
N 1620 -500 1720 -500 {lab=vdda}
N 1720 -500 1840 -500 {lab=vdda}
N 1840 -500 2020 -500 {lab=vdda}
N 2020 -500 2140 -500 {lab=vdda}
N 2140 -500 2420 -500 {lab=vdda}
N 1720 -430 1720 -500 {lab=vdda}
N 1840 -430 1840 -500 {lab=vdda}
N 2020 -430 2020 -500 {lab=vdda}
N 2140 -430 2140 -500 {lab=vdda}
N 2420 -430 2420 -500 {lab=vdda}
C {lab_pin.sym} 1620 -500 0 0 {name=l70 lab=vdda}
N 560 -1000 700 -1000 {lab=vdda}
N 700 -1000 800 -1000 {lab=vdda}
N 800 -1000 1200 -1000 {lab=vdda}
N 1200 -1000 1300 -1000 {lab=vdda}
N 800 -910 800 -1000 {lab=vdda}
N 1200 -910 1200 -1000 {lab=vdda}
N 700 -950 700 -1000 {lab=vdda}
N 1300 -950 1300 -1000 {lab=vdda}
N 560 40 1000 40 {lab=vss}
N 1000 40 1300 40 {lab=vss}
N 1300 40 1720 40 {lab=vss}
N 1720 40 2020 40 {lab=vss}
N 2020 40 2420 40 {lab=vss}
N 1000 -10 1000 40 {lab=vss}
N 1300 -50 1300 40 {lab=vss}
N 1720 -130 1720 40 {lab=vss}
N 2020 -30 2020 40 {lab=vss}
N 2420 -230 2420 40 {lab=vss}
