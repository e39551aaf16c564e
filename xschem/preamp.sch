v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -1000 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -960 0 0 {name=p2 lab=inn}
C {ipin.sym} -500 -920 0 0 {name=p3 lab=pre_en}
C {ipin.sym} -500 -880 0 0 {name=p4 lab=lat}
C {ipin.sym} -500 -840 0 0 {name=p5 lab=done}
C {opin.sym} -500 -800 0 0 {name=p6 lab=outp}
C {opin.sym} -500 -760 0 0 {name=p7 lab=outn}
C {ipin.sym} -500 -720 0 0 {name=p8 lab=nb_tail}
C {ipin.sym} -500 -680 0 0 {name=p9 lab=nb_keep}
C {ipin.sym} -500 -640 0 0 {name=p10 lab=nb_ramp}
C {ipin.sym} -500 -600 0 0 {name=p11 lab=vpark}
C {ipin.sym} -500 -560 0 0 {name=p12 lab=vcasc}
C {iopin.sym} -500 -520 0 0 {name=p13 lab=vdda}
C {iopin.sym} -500 -480 0 0 {name=p14 lab=vss}
T {INPUT PAIR} -100 -1100 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 -950 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 -980 0 1 {name=l1 lab=colp}
C {lab_pin.sym} -20 -950 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -920 0 1 {name=l3 lab=emit}
C {lab_pin.sym} 20 -950 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 170 -950 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 190 -980 0 1 {name=l5 lab=colp}
C {lab_pin.sym} 150 -950 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 190 -920 0 1 {name=l7 lab=emit}
C {lab_pin.sym} 190 -950 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 340 -950 0 0 {name=QP3 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 360 -980 0 1 {name=l9 lab=colp}
C {lab_pin.sym} 320 -950 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 360 -920 0 1 {name=l11 lab=emit}
C {lab_pin.sym} 360 -950 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 510 -950 0 0 {name=QP4 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 530 -980 0 1 {name=l13 lab=colp}
C {lab_pin.sym} 490 -950 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 530 -920 0 1 {name=l15 lab=emit}
C {lab_pin.sym} 530 -950 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 -950 0 0 {name=QP5 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 700 -980 0 1 {name=l17 lab=colp}
C {lab_pin.sym} 660 -950 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 700 -920 0 1 {name=l19 lab=emit}
C {lab_pin.sym} 700 -950 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 850 -950 0 0 {name=QP6 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 870 -980 0 1 {name=l21 lab=colp}
C {lab_pin.sym} 830 -950 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 870 -920 0 1 {name=l23 lab=emit}
C {lab_pin.sym} 870 -950 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1020 -950 0 0 {name=QP7 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1040 -980 0 1 {name=l25 lab=colp}
C {lab_pin.sym} 1000 -950 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 1040 -920 0 1 {name=l27 lab=emit}
C {lab_pin.sym} 1040 -950 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1190 -950 0 0 {name=QP8 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1210 -980 0 1 {name=l29 lab=colp}
C {lab_pin.sym} 1170 -950 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 1210 -920 0 1 {name=l31 lab=emit}
C {lab_pin.sym} 1210 -950 0 1 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -820 0 0 {name=QP9 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 -850 0 1 {name=l33 lab=colp}
C {lab_pin.sym} -20 -820 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 20 -790 0 1 {name=l35 lab=emit}
C {lab_pin.sym} 20 -820 0 1 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 170 -820 0 0 {name=QP10 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 190 -850 0 1 {name=l37 lab=colp}
C {lab_pin.sym} 150 -820 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 190 -790 0 1 {name=l39 lab=emit}
C {lab_pin.sym} 190 -820 0 1 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 340 -820 0 0 {name=QP11 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 360 -850 0 1 {name=l41 lab=colp}
C {lab_pin.sym} 320 -820 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 360 -790 0 1 {name=l43 lab=emit}
C {lab_pin.sym} 360 -820 0 1 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 510 -820 0 0 {name=QP12 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 530 -850 0 1 {name=l45 lab=colp}
C {lab_pin.sym} 490 -820 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 530 -790 0 1 {name=l47 lab=emit}
C {lab_pin.sym} 530 -820 0 1 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 -820 0 0 {name=QP13 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 700 -850 0 1 {name=l49 lab=colp}
C {lab_pin.sym} 660 -820 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 700 -790 0 1 {name=l51 lab=emit}
C {lab_pin.sym} 700 -820 0 1 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 850 -820 0 0 {name=QP14 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 870 -850 0 1 {name=l53 lab=colp}
C {lab_pin.sym} 830 -820 0 0 {name=l54 lab=inp}
C {lab_pin.sym} 870 -790 0 1 {name=l55 lab=emit}
C {lab_pin.sym} 870 -820 0 1 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1020 -820 0 0 {name=QP15 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1040 -850 0 1 {name=l57 lab=colp}
C {lab_pin.sym} 1000 -820 0 0 {name=l58 lab=inp}
C {lab_pin.sym} 1040 -790 0 1 {name=l59 lab=emit}
C {lab_pin.sym} 1040 -820 0 1 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1190 -820 0 0 {name=QP16 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1210 -850 0 1 {name=l61 lab=colp}
C {lab_pin.sym} 1170 -820 0 0 {name=l62 lab=inp}
C {lab_pin.sym} 1210 -790 0 1 {name=l63 lab=emit}
C {lab_pin.sym} 1210 -820 0 1 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -690 0 0 {name=QP17 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 -720 0 1 {name=l65 lab=colp}
C {lab_pin.sym} -20 -690 0 0 {name=l66 lab=inp}
C {lab_pin.sym} 20 -660 0 1 {name=l67 lab=emit}
C {lab_pin.sym} 20 -690 0 1 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 170 -690 0 0 {name=QP18 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 190 -720 0 1 {name=l69 lab=colp}
C {lab_pin.sym} 150 -690 0 0 {name=l70 lab=inp}
C {lab_pin.sym} 190 -660 0 1 {name=l71 lab=emit}
C {lab_pin.sym} 190 -690 0 1 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 340 -690 0 0 {name=QP19 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 360 -720 0 1 {name=l73 lab=colp}
C {lab_pin.sym} 320 -690 0 0 {name=l74 lab=inp}
C {lab_pin.sym} 360 -660 0 1 {name=l75 lab=emit}
C {lab_pin.sym} 360 -690 0 1 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 510 -690 0 0 {name=QP20 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 530 -720 0 1 {name=l77 lab=colp}
C {lab_pin.sym} 490 -690 0 0 {name=l78 lab=inp}
C {lab_pin.sym} 530 -660 0 1 {name=l79 lab=emit}
C {lab_pin.sym} 530 -690 0 1 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 -690 0 0 {name=QP21 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 700 -720 0 1 {name=l81 lab=colp}
C {lab_pin.sym} 660 -690 0 0 {name=l82 lab=inp}
C {lab_pin.sym} 700 -660 0 1 {name=l83 lab=emit}
C {lab_pin.sym} 700 -690 0 1 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 850 -690 0 0 {name=QP22 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 870 -720 0 1 {name=l85 lab=colp}
C {lab_pin.sym} 830 -690 0 0 {name=l86 lab=inp}
C {lab_pin.sym} 870 -660 0 1 {name=l87 lab=emit}
C {lab_pin.sym} 870 -690 0 1 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1020 -690 0 0 {name=QP23 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1040 -720 0 1 {name=l89 lab=colp}
C {lab_pin.sym} 1000 -690 0 0 {name=l90 lab=inp}
C {lab_pin.sym} 1040 -660 0 1 {name=l91 lab=emit}
C {lab_pin.sym} 1040 -690 0 1 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1190 -690 0 0 {name=QP24 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1210 -720 0 1 {name=l93 lab=colp}
C {lab_pin.sym} 1170 -690 0 0 {name=l94 lab=inp}
C {lab_pin.sym} 1210 -660 0 1 {name=l95 lab=emit}
C {lab_pin.sym} 1210 -690 0 1 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -560 0 0 {name=QP25 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 -590 0 1 {name=l97 lab=colp}
C {lab_pin.sym} -20 -560 0 0 {name=l98 lab=inp}
C {lab_pin.sym} 20 -530 0 1 {name=l99 lab=emit}
C {lab_pin.sym} 20 -560 0 1 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 170 -560 0 0 {name=QP26 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 190 -590 0 1 {name=l101 lab=colp}
C {lab_pin.sym} 150 -560 0 0 {name=l102 lab=inp}
C {lab_pin.sym} 190 -530 0 1 {name=l103 lab=emit}
C {lab_pin.sym} 190 -560 0 1 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 340 -560 0 0 {name=QP27 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 360 -590 0 1 {name=l105 lab=colp}
C {lab_pin.sym} 320 -560 0 0 {name=l106 lab=inp}
C {lab_pin.sym} 360 -530 0 1 {name=l107 lab=emit}
C {lab_pin.sym} 360 -560 0 1 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 510 -560 0 0 {name=QP28 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 530 -590 0 1 {name=l109 lab=colp}
C {lab_pin.sym} 490 -560 0 0 {name=l110 lab=inp}
C {lab_pin.sym} 530 -530 0 1 {name=l111 lab=emit}
C {lab_pin.sym} 530 -560 0 1 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 -560 0 0 {name=QP29 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 700 -590 0 1 {name=l113 lab=colp}
C {lab_pin.sym} 660 -560 0 0 {name=l114 lab=inp}
C {lab_pin.sym} 700 -530 0 1 {name=l115 lab=emit}
C {lab_pin.sym} 700 -560 0 1 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 850 -560 0 0 {name=QP30 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 870 -590 0 1 {name=l117 lab=colp}
C {lab_pin.sym} 830 -560 0 0 {name=l118 lab=inp}
C {lab_pin.sym} 870 -530 0 1 {name=l119 lab=emit}
C {lab_pin.sym} 870 -560 0 1 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1020 -560 0 0 {name=QP31 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1040 -590 0 1 {name=l121 lab=colp}
C {lab_pin.sym} 1000 -560 0 0 {name=l122 lab=inp}
C {lab_pin.sym} 1040 -530 0 1 {name=l123 lab=emit}
C {lab_pin.sym} 1040 -560 0 1 {name=l124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1190 -560 0 0 {name=QP32 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1210 -590 0 1 {name=l125 lab=colp}
C {lab_pin.sym} 1170 -560 0 0 {name=l126 lab=inp}
C {lab_pin.sym} 1210 -530 0 1 {name=l127 lab=emit}
C {lab_pin.sym} 1210 -560 0 1 {name=l128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 -950 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1520 -980 0 1 {name=l129 lab=coln}
C {lab_pin.sym} 1480 -950 0 0 {name=l130 lab=inn}
C {lab_pin.sym} 1520 -920 0 1 {name=l131 lab=emit}
C {lab_pin.sym} 1520 -950 0 1 {name=l132 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1670 -950 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1690 -980 0 1 {name=l133 lab=coln}
C {lab_pin.sym} 1650 -950 0 0 {name=l134 lab=inn}
C {lab_pin.sym} 1690 -920 0 1 {name=l135 lab=emit}
C {lab_pin.sym} 1690 -950 0 1 {name=l136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1840 -950 0 0 {name=QN3 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1860 -980 0 1 {name=l137 lab=coln}
C {lab_pin.sym} 1820 -950 0 0 {name=l138 lab=inn}
C {lab_pin.sym} 1860 -920 0 1 {name=l139 lab=emit}
C {lab_pin.sym} 1860 -950 0 1 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2010 -950 0 0 {name=QN4 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2030 -980 0 1 {name=l141 lab=coln}
C {lab_pin.sym} 1990 -950 0 0 {name=l142 lab=inn}
C {lab_pin.sym} 2030 -920 0 1 {name=l143 lab=emit}
C {lab_pin.sym} 2030 -950 0 1 {name=l144 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2180 -950 0 0 {name=QN5 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2200 -980 0 1 {name=l145 lab=coln}
C {lab_pin.sym} 2160 -950 0 0 {name=l146 lab=inn}
C {lab_pin.sym} 2200 -920 0 1 {name=l147 lab=emit}
C {lab_pin.sym} 2200 -950 0 1 {name=l148 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2350 -950 0 0 {name=QN6 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2370 -980 0 1 {name=l149 lab=coln}
C {lab_pin.sym} 2330 -950 0 0 {name=l150 lab=inn}
C {lab_pin.sym} 2370 -920 0 1 {name=l151 lab=emit}
C {lab_pin.sym} 2370 -950 0 1 {name=l152 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2520 -950 0 0 {name=QN7 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2540 -980 0 1 {name=l153 lab=coln}
C {lab_pin.sym} 2500 -950 0 0 {name=l154 lab=inn}
C {lab_pin.sym} 2540 -920 0 1 {name=l155 lab=emit}
C {lab_pin.sym} 2540 -950 0 1 {name=l156 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2690 -950 0 0 {name=QN8 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2710 -980 0 1 {name=l157 lab=coln}
C {lab_pin.sym} 2670 -950 0 0 {name=l158 lab=inn}
C {lab_pin.sym} 2710 -920 0 1 {name=l159 lab=emit}
C {lab_pin.sym} 2710 -950 0 1 {name=l160 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 -820 0 0 {name=QN9 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1520 -850 0 1 {name=l161 lab=coln}
C {lab_pin.sym} 1480 -820 0 0 {name=l162 lab=inn}
C {lab_pin.sym} 1520 -790 0 1 {name=l163 lab=emit}
C {lab_pin.sym} 1520 -820 0 1 {name=l164 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1670 -820 0 0 {name=QN10 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1690 -850 0 1 {name=l165 lab=coln}
C {lab_pin.sym} 1650 -820 0 0 {name=l166 lab=inn}
C {lab_pin.sym} 1690 -790 0 1 {name=l167 lab=emit}
C {lab_pin.sym} 1690 -820 0 1 {name=l168 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1840 -820 0 0 {name=QN11 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1860 -850 0 1 {name=l169 lab=coln}
C {lab_pin.sym} 1820 -820 0 0 {name=l170 lab=inn}
C {lab_pin.sym} 1860 -790 0 1 {name=l171 lab=emit}
C {lab_pin.sym} 1860 -820 0 1 {name=l172 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2010 -820 0 0 {name=QN12 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2030 -850 0 1 {name=l173 lab=coln}
C {lab_pin.sym} 1990 -820 0 0 {name=l174 lab=inn}
C {lab_pin.sym} 2030 -790 0 1 {name=l175 lab=emit}
C {lab_pin.sym} 2030 -820 0 1 {name=l176 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2180 -820 0 0 {name=QN13 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2200 -850 0 1 {name=l177 lab=coln}
C {lab_pin.sym} 2160 -820 0 0 {name=l178 lab=inn}
C {lab_pin.sym} 2200 -790 0 1 {name=l179 lab=emit}
C {lab_pin.sym} 2200 -820 0 1 {name=l180 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2350 -820 0 0 {name=QN14 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2370 -850 0 1 {name=l181 lab=coln}
C {lab_pin.sym} 2330 -820 0 0 {name=l182 lab=inn}
C {lab_pin.sym} 2370 -790 0 1 {name=l183 lab=emit}
C {lab_pin.sym} 2370 -820 0 1 {name=l184 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2520 -820 0 0 {name=QN15 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2540 -850 0 1 {name=l185 lab=coln}
C {lab_pin.sym} 2500 -820 0 0 {name=l186 lab=inn}
C {lab_pin.sym} 2540 -790 0 1 {name=l187 lab=emit}
C {lab_pin.sym} 2540 -820 0 1 {name=l188 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2690 -820 0 0 {name=QN16 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2710 -850 0 1 {name=l189 lab=coln}
C {lab_pin.sym} 2670 -820 0 0 {name=l190 lab=inn}
C {lab_pin.sym} 2710 -790 0 1 {name=l191 lab=emit}
C {lab_pin.sym} 2710 -820 0 1 {name=l192 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 -690 0 0 {name=QN17 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1520 -720 0 1 {name=l193 lab=coln}
C {lab_pin.sym} 1480 -690 0 0 {name=l194 lab=inn}
C {lab_pin.sym} 1520 -660 0 1 {name=l195 lab=emit}
C {lab_pin.sym} 1520 -690 0 1 {name=l196 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1670 -690 0 0 {name=QN18 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1690 -720 0 1 {name=l197 lab=coln}
C {lab_pin.sym} 1650 -690 0 0 {name=l198 lab=inn}
C {lab_pin.sym} 1690 -660 0 1 {name=l199 lab=emit}
C {lab_pin.sym} 1690 -690 0 1 {name=l200 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1840 -690 0 0 {name=QN19 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1860 -720 0 1 {name=l201 lab=coln}
C {lab_pin.sym} 1820 -690 0 0 {name=l202 lab=inn}
C {lab_pin.sym} 1860 -660 0 1 {name=l203 lab=emit}
C {lab_pin.sym} 1860 -690 0 1 {name=l204 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2010 -690 0 0 {name=QN20 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2030 -720 0 1 {name=l205 lab=coln}
C {lab_pin.sym} 1990 -690 0 0 {name=l206 lab=inn}
C {lab_pin.sym} 2030 -660 0 1 {name=l207 lab=emit}
C {lab_pin.sym} 2030 -690 0 1 {name=l208 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2180 -690 0 0 {name=QN21 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2200 -720 0 1 {name=l209 lab=coln}
C {lab_pin.sym} 2160 -690 0 0 {name=l210 lab=inn}
C {lab_pin.sym} 2200 -660 0 1 {name=l211 lab=emit}
C {lab_pin.sym} 2200 -690 0 1 {name=l212 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2350 -690 0 0 {name=QN22 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2370 -720 0 1 {name=l213 lab=coln}
C {lab_pin.sym} 2330 -690 0 0 {name=l214 lab=inn}
C {lab_pin.sym} 2370 -660 0 1 {name=l215 lab=emit}
C {lab_pin.sym} 2370 -690 0 1 {name=l216 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2520 -690 0 0 {name=QN23 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2540 -720 0 1 {name=l217 lab=coln}
C {lab_pin.sym} 2500 -690 0 0 {name=l218 lab=inn}
C {lab_pin.sym} 2540 -660 0 1 {name=l219 lab=emit}
C {lab_pin.sym} 2540 -690 0 1 {name=l220 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2690 -690 0 0 {name=QN24 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2710 -720 0 1 {name=l221 lab=coln}
C {lab_pin.sym} 2670 -690 0 0 {name=l222 lab=inn}
C {lab_pin.sym} 2710 -660 0 1 {name=l223 lab=emit}
C {lab_pin.sym} 2710 -690 0 1 {name=l224 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 -560 0 0 {name=QN25 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1520 -590 0 1 {name=l225 lab=coln}
C {lab_pin.sym} 1480 -560 0 0 {name=l226 lab=inn}
C {lab_pin.sym} 1520 -530 0 1 {name=l227 lab=emit}
C {lab_pin.sym} 1520 -560 0 1 {name=l228 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1670 -560 0 0 {name=QN26 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1690 -590 0 1 {name=l229 lab=coln}
C {lab_pin.sym} 1650 -560 0 0 {name=l230 lab=inn}
C {lab_pin.sym} 1690 -530 0 1 {name=l231 lab=emit}
C {lab_pin.sym} 1690 -560 0 1 {name=l232 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1840 -560 0 0 {name=QN27 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1860 -590 0 1 {name=l233 lab=coln}
C {lab_pin.sym} 1820 -560 0 0 {name=l234 lab=inn}
C {lab_pin.sym} 1860 -530 0 1 {name=l235 lab=emit}
C {lab_pin.sym} 1860 -560 0 1 {name=l236 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2010 -560 0 0 {name=QN28 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2030 -590 0 1 {name=l237 lab=coln}
C {lab_pin.sym} 1990 -560 0 0 {name=l238 lab=inn}
C {lab_pin.sym} 2030 -530 0 1 {name=l239 lab=emit}
C {lab_pin.sym} 2030 -560 0 1 {name=l240 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2180 -560 0 0 {name=QN29 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2200 -590 0 1 {name=l241 lab=coln}
C {lab_pin.sym} 2160 -560 0 0 {name=l242 lab=inn}
C {lab_pin.sym} 2200 -530 0 1 {name=l243 lab=emit}
C {lab_pin.sym} 2200 -560 0 1 {name=l244 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2350 -560 0 0 {name=QN30 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2370 -590 0 1 {name=l245 lab=coln}
C {lab_pin.sym} 2330 -560 0 0 {name=l246 lab=inn}
C {lab_pin.sym} 2370 -530 0 1 {name=l247 lab=emit}
C {lab_pin.sym} 2370 -560 0 1 {name=l248 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2520 -560 0 0 {name=QN31 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2540 -590 0 1 {name=l249 lab=coln}
C {lab_pin.sym} 2500 -560 0 0 {name=l250 lab=inn}
C {lab_pin.sym} 2540 -530 0 1 {name=l251 lab=emit}
C {lab_pin.sym} 2540 -560 0 1 {name=l252 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2690 -560 0 0 {name=QN32 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2710 -590 0 1 {name=l253 lab=coln}
C {lab_pin.sym} 2670 -560 0 0 {name=l254 lab=inn}
C {lab_pin.sym} 2710 -530 0 1 {name=l255 lab=emit}
C {lab_pin.sym} 2710 -560 0 1 {name=l256 lab=vss}
T {npn13G2 Nx=1, 32 a side, one instance per unit so that every unit draws its own area.
selft=0: at 125 nA a unit the self-heating is far below 1 K.} 0 -400 0 0 0.25 0.25 {}
T {CASCODES AND LOADS} -100 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=RLP w=1e-6 l=95.6e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 300 -230 0 1 {name=l257 lab=vdda}
C {lab_pin.sym} 300 -170 0 1 {name=l258 lab=outn}
T {rppd 1u x 4 x 95.6u, 100 k:
0.4 V at 4 uA, A0 about 15 at tt} 325 -225 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1100 -200 0 0 {name=RLN w=1e-6 l=95.6e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1100 -230 0 1 {name=l259 lab=vdda}
C {lab_pin.sym} 1100 -170 0 1 {name=l260 lab=outp}
T {as RLP} 1125 -225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MCP l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l261 lab=outn}
C {lab_pin.sym} -20 -100 0 0 {name=l262 lab=vcasc}
C {lab_pin.sym} 20 -70 0 1 {name=l263 lab=colp}
C {lab_pin.sym} 20 -100 0 1 {name=l264 lab=vss}
T {4u/0.5u cascode,
collector at vcm + 0.3 V} 45 -125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MCN l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l265 lab=outp}
C {lab_pin.sym} 780 -100 0 0 {name=l266 lab=vcasc}
C {lab_pin.sym} 820 -70 0 1 {name=l267 lab=coln}
C {lab_pin.sym} 820 -100 0 1 {name=l268 lab=vss}
T {as MCP} 845 -125 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 20 0 0 {name=CLP model=cap_cmim w=9.2e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -10 0 1 {name=l269 lab=outn}
C {lab_pin.sym} 300 50 0 1 {name=l270 lab=vss}
T {128 fF: A0 CL about
1.8 pF at ff_hot} 325 -5 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1100 20 0 0 {name=CLN model=cap_cmim w=9.2e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -10 0 1 {name=l271 lab=outp}
C {lab_pin.sym} 1100 50 0 1 {name=l272 lab=vss}
T {as CLP} 1125 -5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MKP l=8u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l273 lab=colp}
C {lab_pin.sym} -20 160 0 0 {name=l274 lab=nb_keep}
C {lab_pin.sym} 20 190 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l276 lab=vss}
T {0.8u/8u keep-alive,
about 0.2 uA} 45 135 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 160 0 0 {name=MKN l=8u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l277 lab=coln}
C {lab_pin.sym} 780 160 0 0 {name=l278 lab=nb_keep}
C {lab_pin.sym} 820 190 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 820 160 0 1 {name=l280 lab=vss}
T {as MKP} 845 135 0 0 0.25 0.25 {}
T {TAIL AND STEERING} -100 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MON1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l281 lab=emit}
C {lab_pin.sym} -20 420 0 0 {name=l282 lab=pre_en}
C {lab_pin.sym} 20 450 0 1 {name=l283 lab=on}
C {lab_pin.sym} 20 420 0 1 {name=l284 lab=vss}
T {1u/0.45u switches: tail into the
pair while pre_en and run are high} 45 395 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MON2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l285 lab=on}
C {lab_pin.sym} -20 520 0 0 {name=l286 lab=run}
C {lab_pin.sym} 20 550 0 1 {name=l287 lab=tail}
C {lab_pin.sym} 20 520 0 1 {name=l288 lab=vss}
T {as MON1} 45 495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MT l=2u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l289 lab=tail}
C {lab_pin.sym} -20 660 0 0 {name=l290 lab=nb_tail}
C {lab_pin.sym} 20 690 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l292 lab=vss}
T {4 units of the 2 uA
reference, 8 uA} 45 635 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=MDUMP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l293 lab=vdda}
C {lab_pin.sym} 580 520 0 0 {name=l294 lab=park_g}
C {lab_pin.sym} 620 550 0 1 {name=l295 lab=tail}
C {lab_pin.sym} 620 520 0 1 {name=l296 lab=vss}
T {4u/0.45u dump: the tail current flows here
while run is low. With its gate at vcm the tail
parks 0.13 to 0.22 V under its running level,
so the pair conducts at once on release} 645 495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 420 0 0 {name=MPKP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 450 0 1 {name=l297 lab=park_g}
C {lab_pin.sym} 1080 420 0 0 {name=l298 lab=run}
C {lab_pin.sym} 1120 390 0 1 {name=l299 lab=vpark}
C {lab_pin.sym} 1120 420 0 1 {name=l300 lab=vdda}
T {1u/0.45u: dump gate at vpark
while run is low} 1145 395 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 520 0 0 {name=MPKN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 490 0 1 {name=l301 lab=park_g}
C {lab_pin.sym} 1080 520 0 0 {name=l302 lab=run}
C {lab_pin.sym} 1120 550 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1120 520 0 1 {name=l304 lab=vss}
T {1u/0.45u: dump off while run is high} 1145 495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 660 0 0 {name=MKE l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l305 lab=emit}
C {lab_pin.sym} 580 660 0 0 {name=l306 lab=nb_keep}
C {lab_pin.sym} 620 690 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 620 660 0 1 {name=l308 lab=vss}
T {0.5u/8u, about 0.1 uA: holds the
emitter while the tail is off} 645 635 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 420 0 0 {name=MEQ1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 450 0 1 {name=l309 lab=outp}
C {lab_pin.sym} 2080 420 0 0 {name=l310 lab=pre_en}
C {lab_pin.sym} 2120 390 0 1 {name=l311 lab=outn}
C {lab_pin.sym} 2120 420 0 1 {name=l312 lab=vdda}
T {1u/0.45u equaliser, on while
pre_en or run is low} 2145 395 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=MEQ2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 550 0 1 {name=l313 lab=outp}
C {lab_pin.sym} 2080 520 0 0 {name=l314 lab=run}
C {lab_pin.sym} 2120 490 0 1 {name=l315 lab=outn}
C {lab_pin.sym} 2120 520 0 1 {name=l316 lab=vdda}
T {as MEQ1} 2145 495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 320 0 0 {name=MRSP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 350 0 1 {name=l317 lab=outp}
C {lab_pin.sym} 2080 320 0 0 {name=l318 lab=run}
C {lab_pin.sym} 2120 290 0 1 {name=l319 lab=vdda}
C {lab_pin.sym} 2120 320 0 1 {name=l320 lab=vdda}
T {1u/0.45u output resets to vdda while run
is low: the latch's reset kicks both outputs
up by up to 0.4 V through its input pair} 2145 295 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2350 320 0 0 {name=MRSN l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 350 0 1 {name=l321 lab=outn}
C {lab_pin.sym} 2330 320 0 0 {name=l322 lab=run}
C {lab_pin.sym} 2370 290 0 1 {name=l323 lab=vdda}
C {lab_pin.sym} 2370 320 0 1 {name=l324 lab=vdda}
T {as MRSP} 2395 295 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 420 0 0 {name=MEQC1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 450 0 1 {name=l325 lab=colp}
C {lab_pin.sym} 2580 420 0 0 {name=l326 lab=pre_en}
C {lab_pin.sym} 2620 390 0 1 {name=l327 lab=coln}
C {lab_pin.sym} 2620 420 0 1 {name=l328 lab=vdda}
T {1u/0.45u collector equaliser: the
collectors keep the last decision
otherwise (code 767 read 768)} 2645 395 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 520 0 0 {name=MEQC2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 550 0 1 {name=l329 lab=colp}
C {lab_pin.sym} 2580 520 0 0 {name=l330 lab=run}
C {lab_pin.sym} 2620 490 0 1 {name=l331 lab=coln}
C {lab_pin.sym} 2620 520 0 1 {name=l332 lab=vdda}
T {as MEQC1} 2645 495 0 0 0.25 0.25 {}
T {SETTLE TIMER} -100 760 0 0 0.4 0.4 {}
T {run rises a fixed ramp time after pre_en has risen and lat has fallen, so the pair starts from balance
once the DAC has settled. It falls within three gate delays of done, so the tail still stops at the decision.} -100 790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 420 0 0 {name=MHP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l333 lab=done_b}
C {lab_pin.sym} 1580 420 0 0 {name=l334 lab=done}
C {lab_pin.sym} 1620 390 0 1 {name=l335 lab=vdda}
C {lab_pin.sym} 1620 420 0 1 {name=l336 lab=vdda}
T {done_b NAND of done and lat: the ramp
starts as lat falls, not when the latch
has reset, as it does from pre_en at the MSB} 1645 395 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 320 0 0 {name=MHP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 350 0 1 {name=l337 lab=done_b}
C {lab_pin.sym} 1580 320 0 0 {name=l338 lab=lat}
C {lab_pin.sym} 1620 290 0 1 {name=l339 lab=vdda}
C {lab_pin.sym} 1620 320 0 1 {name=l340 lab=vdda}
T {as MHP1} 1645 295 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 520 0 0 {name=MHN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l341 lab=done_b}
C {lab_pin.sym} 1580 520 0 0 {name=l342 lab=done}
C {lab_pin.sym} 1620 550 0 1 {name=l343 lab=hold_m}
C {lab_pin.sym} 1620 520 0 1 {name=l344 lab=vss}
T {1u/0.45u series pair} 1645 495 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 620 0 0 {name=MHN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 590 0 1 {name=l345 lab=hold_m}
C {lab_pin.sym} 1580 620 0 0 {name=l346 lab=lat}
C {lab_pin.sym} 1620 650 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 1620 620 0 1 {name=l348 lab=vss}
T {as MHN1} 1645 595 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MRP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l349 lab=ramp}
C {lab_pin.sym} -20 900 0 0 {name=l350 lab=pre_en}
C {lab_pin.sym} 20 870 0 1 {name=l351 lab=vdda}
C {lab_pin.sym} 20 900 0 1 {name=l352 lab=vdda}
T {1u/0.45u, resets the ramp while pre_en
is low, or while done and lat are high} 45 875 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 900 0 0 {name=MRP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 930 0 1 {name=l353 lab=ramp}
C {lab_pin.sym} 480 900 0 0 {name=l354 lab=done_b}
C {lab_pin.sym} 520 870 0 1 {name=l355 lab=vdda}
C {lab_pin.sym} 520 900 0 1 {name=l356 lab=vdda}
T {as MRP1} 545 875 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MRN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l357 lab=ramp}
C {lab_pin.sym} -20 1000 0 0 {name=l358 lab=pre_en}
C {lab_pin.sym} 20 1030 0 1 {name=l359 lab=ramp_m1}
C {lab_pin.sym} 20 1000 0 1 {name=l360 lab=vss}
T {1u/0.45u series switches} 45 975 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MRN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l361 lab=ramp_m1}
C {lab_pin.sym} -20 1100 0 0 {name=l362 lab=done_b}
C {lab_pin.sym} 20 1130 0 1 {name=l363 lab=ramp_m2}
C {lab_pin.sym} 20 1100 0 1 {name=l364 lab=vss}
T {as MRN1} 45 1075 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MRL l=2u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l365 lab=ramp_m2}
C {lab_pin.sym} -20 1200 0 0 {name=l366 lab=nb_ramp}
C {lab_pin.sym} 20 1230 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l368 lab=vss}
T {4 units of the 2 uA
reference: the ramp current} 45 1175 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 500 1050 0 0 {name=CR model=cap_cmim w=2.4e-6 l=2.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1020 0 1 {name=l369 lab=ramp}
C {lab_pin.sym} 500 1080 0 1 {name=l370 lab=vss}
T {9 fF: with the drawn ramp wiring (18 fF)
and the devices, about 10 ns from the
falling edge to run at 8 uA} 525 1025 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 900 0 0 {name=MRIP l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l371 lab=run}
C {lab_pin.sym} 980 900 0 0 {name=l372 lab=ramp}
C {lab_pin.sym} 1020 870 0 1 {name=l373 lab=vdda}
C {lab_pin.sym} 1020 900 0 1 {name=l374 lab=vdda}
T {P 0.5u/2u: limits the crossing current
while the ramp falls slowly} 1045 875 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1000 0 0 {name=MRIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l375 lab=run}
C {lab_pin.sym} 980 1000 0 0 {name=l376 lab=ramp}
C {lab_pin.sym} 1020 1030 0 1 {name=l377 lab=vss}
C {lab_pin.sym} 1020 1000 0 1 {name=l378 lab=vss}
T {Generated by xschem/draw/comparator_cells.py (make schematics). Edit the script, not this file.} -500 -1200 0 0 0.3 0.3 {}
