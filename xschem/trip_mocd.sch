v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {trip_mocd: 6-bit MOSFET-only current divider of core units} 0 -160 0 0 0.4 0.4 {}
T {Typed out by xschem/unit_cells.py. Edit the script, not this file.} 0 -200 0 0 0.2 0.2 {}
T {Every branch is a leg and the conducting switch in series (W/2L), every rung one unit,} 0 -120 0 0 0.2 0.2 {}
T {so each node looks like one unit and halves its current. Every gate is on the rail vgl or a} 0 -100 0 0 0.2 0.2 {}
T {code switch driven from it. Leg 5, its switches and rung 5 are four units each (quad).} 0 -80 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=vgl}
C {iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 40 0 0 {name=p3 lab=top}
C {iopin.sym} -200 60 0 0 {name=p4 lab=sum}
C {iopin.sym} -200 80 0 0 {name=p5 lab=dump}
C {ipin.sym} -200 100 0 0 {name=p6 lab=s5}
C {ipin.sym} -200 120 0 0 {name=p7 lab=s4}
C {ipin.sym} -200 140 0 0 {name=p8 lab=s3}
C {ipin.sym} -200 160 0 0 {name=p9 lab=s2}
C {ipin.sym} -200 180 0 0 {name=p10 lab=s1}
C {ipin.sym} -200 200 0 0 {name=p11 lab=s0}
C {ipin.sym} -200 220 0 0 {name=p12 lab=d5}
C {ipin.sym} -200 240 0 0 {name=p13 lab=d4}
C {ipin.sym} -200 260 0 0 {name=p14 lab=d3}
C {ipin.sym} -200 280 0 0 {name=p15 lab=d2}
C {ipin.sym} -200 300 0 0 {name=p16 lab=d1}
C {ipin.sym} -200 320 0 0 {name=p17 lab=d0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Ml5a1 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l18 lab=top}
C {lab_pin.sym} -20 0 0 0 {name=l19 lab=vgl}
C {lab_pin.sym} 20 30 0 1 {name=l20 lab=ml5a}
C {lab_pin.sym} 20 0 0 1 {name=l21 lab=vss}
T {leg} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 70 0 0 {name=Ml5a2 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 40 0 1 {name=l22 lab=ml5a}
C {lab_pin.sym} -20 70 0 0 {name=l23 lab=vgl}
C {lab_pin.sym} 20 100 0 1 {name=l24 lab=k5}
C {lab_pin.sym} 20 70 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=Ml5b1 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l26 lab=top}
C {lab_pin.sym} 80 0 0 0 {name=l27 lab=vgl}
C {lab_pin.sym} 120 30 0 1 {name=l28 lab=ml5b}
C {lab_pin.sym} 120 0 0 1 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 70 0 0 {name=Ml5b2 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 40 0 1 {name=l30 lab=ml5b}
C {lab_pin.sym} 80 70 0 0 {name=l31 lab=vgl}
C {lab_pin.sym} 120 100 0 1 {name=l32 lab=k5}
C {lab_pin.sym} 120 70 0 1 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Ms5a1 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l34 lab=k5}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=s5}
C {lab_pin.sym} 20 230 0 1 {name=l36 lab=ms5a}
C {lab_pin.sym} 20 200 0 1 {name=l37 lab=vss}
T {to sum} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 270 0 0 {name=Ms5a2 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 240 0 1 {name=l38 lab=ms5a}
C {lab_pin.sym} -20 270 0 0 {name=l39 lab=s5}
C {lab_pin.sym} 20 300 0 1 {name=l40 lab=sum}
C {lab_pin.sym} 20 270 0 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=Ms5b1 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l42 lab=k5}
C {lab_pin.sym} 80 200 0 0 {name=l43 lab=s5}
C {lab_pin.sym} 120 230 0 1 {name=l44 lab=ms5b}
C {lab_pin.sym} 120 200 0 1 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 270 0 0 {name=Ms5b2 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 240 0 1 {name=l46 lab=ms5b}
C {lab_pin.sym} 80 270 0 0 {name=l47 lab=s5}
C {lab_pin.sym} 120 300 0 1 {name=l48 lab=sum}
C {lab_pin.sym} 120 270 0 1 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Md5a1 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l50 lab=k5}
C {lab_pin.sym} -20 400 0 0 {name=l51 lab=d5}
C {lab_pin.sym} 20 430 0 1 {name=l52 lab=md5a}
C {lab_pin.sym} 20 400 0 1 {name=l53 lab=vss}
T {to dump} -60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 470 0 0 {name=Md5a2 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 440 0 1 {name=l54 lab=md5a}
C {lab_pin.sym} -20 470 0 0 {name=l55 lab=d5}
C {lab_pin.sym} 20 500 0 1 {name=l56 lab=dump}
C {lab_pin.sym} 20 470 0 1 {name=l57 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=Md5b1 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l58 lab=k5}
C {lab_pin.sym} 80 400 0 0 {name=l59 lab=d5}
C {lab_pin.sym} 120 430 0 1 {name=l60 lab=md5b}
C {lab_pin.sym} 120 400 0 1 {name=l61 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 470 0 0 {name=Md5b2 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 440 0 1 {name=l62 lab=md5b}
C {lab_pin.sym} 80 470 0 0 {name=l63 lab=d5}
C {lab_pin.sym} 120 500 0 1 {name=l64 lab=dump}
C {lab_pin.sym} 120 470 0 1 {name=l65 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 600 0 0 {name=Mr5a1 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 570 0 1 {name=l66 lab=top}
C {lab_pin.sym} 130 600 0 0 {name=l67 lab=vgl}
C {lab_pin.sym} 170 630 0 1 {name=l68 lab=mr5a}
C {lab_pin.sym} 170 600 0 1 {name=l69 lab=vss}
T {rung: one unit, so the next node also looks like one unit} 90 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 670 0 0 {name=Mr5a2 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 640 0 1 {name=l70 lab=mr5a}
C {lab_pin.sym} 130 670 0 0 {name=l71 lab=vgl}
C {lab_pin.sym} 170 700 0 1 {name=l72 lab=n4}
C {lab_pin.sym} 170 670 0 1 {name=l73 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=Mr5b1 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 570 0 1 {name=l74 lab=top}
C {lab_pin.sym} 230 600 0 0 {name=l75 lab=vgl}
C {lab_pin.sym} 270 630 0 1 {name=l76 lab=mr5b}
C {lab_pin.sym} 270 600 0 1 {name=l77 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 670 0 0 {name=Mr5b2 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 640 0 1 {name=l78 lab=mr5b}
C {lab_pin.sym} 230 670 0 0 {name=l79 lab=vgl}
C {lab_pin.sym} 270 700 0 1 {name=l80 lab=n4}
C {lab_pin.sym} 270 670 0 1 {name=l81 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Ml4 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l82 lab=n4}
C {lab_pin.sym} 280 0 0 0 {name=l83 lab=vgl}
C {lab_pin.sym} 320 30 0 1 {name=l84 lab=k4}
C {lab_pin.sym} 320 0 0 1 {name=l85 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=Ms4 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l86 lab=k4}
C {lab_pin.sym} 280 200 0 0 {name=l87 lab=s4}
C {lab_pin.sym} 320 230 0 1 {name=l88 lab=sum}
C {lab_pin.sym} 320 200 0 1 {name=l89 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=Md4 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l90 lab=k4}
C {lab_pin.sym} 280 400 0 0 {name=l91 lab=d4}
C {lab_pin.sym} 320 430 0 1 {name=l92 lab=dump}
C {lab_pin.sym} 320 400 0 1 {name=l93 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 600 0 0 {name=Mr4 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 570 0 1 {name=l94 lab=n4}
C {lab_pin.sym} 430 600 0 0 {name=l95 lab=vgl}
C {lab_pin.sym} 470 630 0 1 {name=l96 lab=n3}
C {lab_pin.sym} 470 600 0 1 {name=l97 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Ml3 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l98 lab=n3}
C {lab_pin.sym} 580 0 0 0 {name=l99 lab=vgl}
C {lab_pin.sym} 620 30 0 1 {name=l100 lab=k3}
C {lab_pin.sym} 620 0 0 1 {name=l101 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=Ms3 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l102 lab=k3}
C {lab_pin.sym} 580 200 0 0 {name=l103 lab=s3}
C {lab_pin.sym} 620 230 0 1 {name=l104 lab=sum}
C {lab_pin.sym} 620 200 0 1 {name=l105 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Md3 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l106 lab=k3}
C {lab_pin.sym} 580 400 0 0 {name=l107 lab=d3}
C {lab_pin.sym} 620 430 0 1 {name=l108 lab=dump}
C {lab_pin.sym} 620 400 0 1 {name=l109 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 600 0 0 {name=Mr3 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 1 {name=l110 lab=n3}
C {lab_pin.sym} 730 600 0 0 {name=l111 lab=vgl}
C {lab_pin.sym} 770 630 0 1 {name=l112 lab=n2}
C {lab_pin.sym} 770 600 0 1 {name=l113 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Ml2 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l114 lab=n2}
C {lab_pin.sym} 880 0 0 0 {name=l115 lab=vgl}
C {lab_pin.sym} 920 30 0 1 {name=l116 lab=k2}
C {lab_pin.sym} 920 0 0 1 {name=l117 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=Ms2 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l118 lab=k2}
C {lab_pin.sym} 880 200 0 0 {name=l119 lab=s2}
C {lab_pin.sym} 920 230 0 1 {name=l120 lab=sum}
C {lab_pin.sym} 920 200 0 1 {name=l121 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=Md2 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l122 lab=k2}
C {lab_pin.sym} 880 400 0 0 {name=l123 lab=d2}
C {lab_pin.sym} 920 430 0 1 {name=l124 lab=dump}
C {lab_pin.sym} 920 400 0 1 {name=l125 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 600 0 0 {name=Mr2 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 570 0 1 {name=l126 lab=n2}
C {lab_pin.sym} 1030 600 0 0 {name=l127 lab=vgl}
C {lab_pin.sym} 1070 630 0 1 {name=l128 lab=n1}
C {lab_pin.sym} 1070 600 0 1 {name=l129 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Ml1 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l130 lab=n1}
C {lab_pin.sym} 1180 0 0 0 {name=l131 lab=vgl}
C {lab_pin.sym} 1220 30 0 1 {name=l132 lab=k1}
C {lab_pin.sym} 1220 0 0 1 {name=l133 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Ms1 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l134 lab=k1}
C {lab_pin.sym} 1180 200 0 0 {name=l135 lab=s1}
C {lab_pin.sym} 1220 230 0 1 {name=l136 lab=sum}
C {lab_pin.sym} 1220 200 0 1 {name=l137 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=Md1 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l138 lab=k1}
C {lab_pin.sym} 1180 400 0 0 {name=l139 lab=d1}
C {lab_pin.sym} 1220 430 0 1 {name=l140 lab=dump}
C {lab_pin.sym} 1220 400 0 1 {name=l141 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 600 0 0 {name=Mr1 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 570 0 1 {name=l142 lab=n1}
C {lab_pin.sym} 1330 600 0 0 {name=l143 lab=vgl}
C {lab_pin.sym} 1370 630 0 1 {name=l144 lab=n0}
C {lab_pin.sym} 1370 600 0 1 {name=l145 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Ml0 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l146 lab=n0}
C {lab_pin.sym} 1480 0 0 0 {name=l147 lab=vgl}
C {lab_pin.sym} 1520 30 0 1 {name=l148 lab=k0}
C {lab_pin.sym} 1520 0 0 1 {name=l149 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=Ms0 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l150 lab=k0}
C {lab_pin.sym} 1480 200 0 0 {name=l151 lab=s0}
C {lab_pin.sym} 1520 230 0 1 {name=l152 lab=sum}
C {lab_pin.sym} 1520 200 0 1 {name=l153 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=Md0 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l154 lab=k0}
C {lab_pin.sym} 1480 400 0 0 {name=l155 lab=d0}
C {lab_pin.sym} 1520 430 0 1 {name=l156 lab=dump}
C {lab_pin.sym} 1520 400 0 1 {name=l157 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mlt l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l158 lab=n0}
C {lab_pin.sym} 1780 0 0 0 {name=l159 lab=vgl}
C {lab_pin.sym} 1820 30 0 1 {name=l160 lab=kt}
C {lab_pin.sym} 1820 0 0 1 {name=l161 lab=vss}
T {termination leg} 1740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=Mst l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l162 lab=kt}
C {lab_pin.sym} 1780 200 0 0 {name=l163 lab=vgl}
C {lab_pin.sym} 1820 230 0 1 {name=l164 lab=sum}
C {lab_pin.sym} 1820 200 0 1 {name=l165 lab=vss}
T {always to sum, the +1 of b + 1} 1740 245 0 0 0.2 0.2 {}
