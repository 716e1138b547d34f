v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {trip_mocd: 6-bit MOSFET-only current divider, one unit everywhere} 0 -160 0 0 0.4 0.4 {}
T {Typed out by xschem/unit_cells.py. Edit the script, not this file.} 0 -200 0 0 0.2 0.2 {}
T {Every branch is a leg and the conducting switch in series (W/2L), every rung one unit,} 0 -120 0 0 0.2 0.2 {}
T {so each node looks like one unit and halves its current. Legs and rungs have their gates on} 0 -100 0 0 0.2 0.2 {}
T {'on', which is vdd while running and vss in power-down, where the thin oxide would leak.} 0 -80 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=on}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Ml5 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l18 lab=top}
C {lab_pin.sym} -20 0 0 0 {name=l19 lab=on}
C {lab_pin.sym} 20 30 0 1 {name=l20 lab=k5}
C {lab_pin.sym} 20 0 0 1 {name=l21 lab=vss}
T {leg} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=Ms5 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l22 lab=k5}
C {lab_pin.sym} -20 150 0 0 {name=l23 lab=s5}
C {lab_pin.sym} 20 180 0 1 {name=l24 lab=sum}
C {lab_pin.sym} 20 150 0 1 {name=l25 lab=vss}
T {to sum} -60 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Md5 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=k5}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=d5}
C {lab_pin.sym} 20 330 0 1 {name=l28 lab=dump}
C {lab_pin.sym} 20 300 0 1 {name=l29 lab=vss}
T {to dump} -60 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 450 0 0 {name=Mr5 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 420 0 1 {name=l30 lab=top}
C {lab_pin.sym} 80 450 0 0 {name=l31 lab=on}
C {lab_pin.sym} 120 480 0 1 {name=l32 lab=n4}
C {lab_pin.sym} 120 450 0 1 {name=l33 lab=vss}
T {rung: one unit, so the next node also looks like one unit} 40 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Ml4 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l34 lab=n4}
C {lab_pin.sym} 180 0 0 0 {name=l35 lab=on}
C {lab_pin.sym} 220 30 0 1 {name=l36 lab=k4}
C {lab_pin.sym} 220 0 0 1 {name=l37 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=Ms4 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l38 lab=k4}
C {lab_pin.sym} 180 150 0 0 {name=l39 lab=s4}
C {lab_pin.sym} 220 180 0 1 {name=l40 lab=sum}
C {lab_pin.sym} 220 150 0 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=Md4 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l42 lab=k4}
C {lab_pin.sym} 180 300 0 0 {name=l43 lab=d4}
C {lab_pin.sym} 220 330 0 1 {name=l44 lab=dump}
C {lab_pin.sym} 220 300 0 1 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=Mr4 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l46 lab=n4}
C {lab_pin.sym} 280 450 0 0 {name=l47 lab=on}
C {lab_pin.sym} 320 480 0 1 {name=l48 lab=n3}
C {lab_pin.sym} 320 450 0 1 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Ml3 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l50 lab=n3}
C {lab_pin.sym} 380 0 0 0 {name=l51 lab=on}
C {lab_pin.sym} 420 30 0 1 {name=l52 lab=k3}
C {lab_pin.sym} 420 0 0 1 {name=l53 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=Ms3 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l54 lab=k3}
C {lab_pin.sym} 380 150 0 0 {name=l55 lab=s3}
C {lab_pin.sym} 420 180 0 1 {name=l56 lab=sum}
C {lab_pin.sym} 420 150 0 1 {name=l57 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Md3 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l58 lab=k3}
C {lab_pin.sym} 380 300 0 0 {name=l59 lab=d3}
C {lab_pin.sym} 420 330 0 1 {name=l60 lab=dump}
C {lab_pin.sym} 420 300 0 1 {name=l61 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=Mr3 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l62 lab=n3}
C {lab_pin.sym} 480 450 0 0 {name=l63 lab=on}
C {lab_pin.sym} 520 480 0 1 {name=l64 lab=n2}
C {lab_pin.sym} 520 450 0 1 {name=l65 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Ml2 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l66 lab=n2}
C {lab_pin.sym} 580 0 0 0 {name=l67 lab=on}
C {lab_pin.sym} 620 30 0 1 {name=l68 lab=k2}
C {lab_pin.sym} 620 0 0 1 {name=l69 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=Ms2 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l70 lab=k2}
C {lab_pin.sym} 580 150 0 0 {name=l71 lab=s2}
C {lab_pin.sym} 620 180 0 1 {name=l72 lab=sum}
C {lab_pin.sym} 620 150 0 1 {name=l73 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=Md2 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l74 lab=k2}
C {lab_pin.sym} 580 300 0 0 {name=l75 lab=d2}
C {lab_pin.sym} 620 330 0 1 {name=l76 lab=dump}
C {lab_pin.sym} 620 300 0 1 {name=l77 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 450 0 0 {name=Mr2 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 420 0 1 {name=l78 lab=n2}
C {lab_pin.sym} 680 450 0 0 {name=l79 lab=on}
C {lab_pin.sym} 720 480 0 1 {name=l80 lab=n1}
C {lab_pin.sym} 720 450 0 1 {name=l81 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Ml1 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l82 lab=n1}
C {lab_pin.sym} 780 0 0 0 {name=l83 lab=on}
C {lab_pin.sym} 820 30 0 1 {name=l84 lab=k1}
C {lab_pin.sym} 820 0 0 1 {name=l85 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=Ms1 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l86 lab=k1}
C {lab_pin.sym} 780 150 0 0 {name=l87 lab=s1}
C {lab_pin.sym} 820 180 0 1 {name=l88 lab=sum}
C {lab_pin.sym} 820 150 0 1 {name=l89 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=Md1 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l90 lab=k1}
C {lab_pin.sym} 780 300 0 0 {name=l91 lab=d1}
C {lab_pin.sym} 820 330 0 1 {name=l92 lab=dump}
C {lab_pin.sym} 820 300 0 1 {name=l93 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 450 0 0 {name=Mr1 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l94 lab=n1}
C {lab_pin.sym} 880 450 0 0 {name=l95 lab=on}
C {lab_pin.sym} 920 480 0 1 {name=l96 lab=n0}
C {lab_pin.sym} 920 450 0 1 {name=l97 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Ml0 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l98 lab=n0}
C {lab_pin.sym} 980 0 0 0 {name=l99 lab=on}
C {lab_pin.sym} 1020 30 0 1 {name=l100 lab=k0}
C {lab_pin.sym} 1020 0 0 1 {name=l101 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=Ms0 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l102 lab=k0}
C {lab_pin.sym} 980 150 0 0 {name=l103 lab=s0}
C {lab_pin.sym} 1020 180 0 1 {name=l104 lab=sum}
C {lab_pin.sym} 1020 150 0 1 {name=l105 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=Md0 l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l106 lab=k0}
C {lab_pin.sym} 980 300 0 0 {name=l107 lab=d0}
C {lab_pin.sym} 1020 330 0 1 {name=l108 lab=dump}
C {lab_pin.sym} 1020 300 0 1 {name=l109 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mlt l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l110 lab=n0}
C {lab_pin.sym} 1180 0 0 0 {name=l111 lab=on}
C {lab_pin.sym} 1220 30 0 1 {name=l112 lab=kt}
C {lab_pin.sym} 1220 0 0 1 {name=l113 lab=vss}
T {termination leg} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=Mst l=1.6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l114 lab=kt}
C {lab_pin.sym} 1180 150 0 0 {name=l115 lab=on}
C {lab_pin.sym} 1220 180 0 1 {name=l116 lab=sum}
C {lab_pin.sym} 1220 150 0 1 {name=l117 lab=vss}
T {always to sum, the +1 of b + 1} 1140 195 0 0 0.2 0.2 {}
