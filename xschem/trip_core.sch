v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {trip_core: ladders A and B and feed steering of one unit, and M1} 0 -160 0 0 0.4 0.4 {}
T {Typed out by xschem/unit_cells.py. Edit the script, not this file.} 0 -200 0 0 0.2 0.2 {}
T {Ladder A sinks alpha I_REF from in, ladder B sources beta I_REF into it. The idle feed goes} 0 -120 0 0 0.2 0.2 {}
T {to vbuf so both feed mirrors stay saturated and vbuf sees only a (alpha + beta) I_REF step.} 0 -100 0 0 0.2 0.2 {}
T {Ladder gates are on vgl. M1 has its gate on 'on' (vdd running, vss in power-down).} 0 -80 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=on}
C {ipin.sym} -200 20 0 0 {name=p2 lab=vgl}
C {iopin.sym} -200 40 0 0 {name=p3 lab=vss}
C {iopin.sym} -200 60 0 0 {name=p4 lab=in}
C {iopin.sym} -200 80 0 0 {name=p5 lab=n2}
C {iopin.sym} -200 100 0 0 {name=p6 lab=vbuf}
C {iopin.sym} -200 120 0 0 {name=p7 lab=fa}
C {iopin.sym} -200 140 0 0 {name=p8 lab=fb}
C {ipin.sym} -200 160 0 0 {name=p9 lab=en_a}
C {ipin.sym} -200 180 0 0 {name=p10 lab=en_an}
C {ipin.sym} -200 200 0 0 {name=p11 lab=en_b}
C {ipin.sym} -200 220 0 0 {name=p12 lab=en_bn}
C {ipin.sym} -200 240 0 0 {name=p13 lab=sa5}
C {ipin.sym} -200 260 0 0 {name=p14 lab=sa4}
C {ipin.sym} -200 280 0 0 {name=p15 lab=sa3}
C {ipin.sym} -200 300 0 0 {name=p16 lab=sa2}
C {ipin.sym} -200 320 0 0 {name=p17 lab=sa1}
C {ipin.sym} -200 340 0 0 {name=p18 lab=sa0}
C {ipin.sym} -200 360 0 0 {name=p19 lab=da5}
C {ipin.sym} -200 380 0 0 {name=p20 lab=da4}
C {ipin.sym} -200 400 0 0 {name=p21 lab=da3}
C {ipin.sym} -200 420 0 0 {name=p22 lab=da2}
C {ipin.sym} -200 440 0 0 {name=p23 lab=da1}
C {ipin.sym} -200 460 0 0 {name=p24 lab=da0}
C {ipin.sym} -200 480 0 0 {name=p25 lab=sb5}
C {ipin.sym} -200 500 0 0 {name=p26 lab=sb4}
C {ipin.sym} -200 520 0 0 {name=p27 lab=sb3}
C {ipin.sym} -200 540 0 0 {name=p28 lab=sb2}
C {ipin.sym} -200 560 0 0 {name=p29 lab=sb1}
C {ipin.sym} -200 580 0 0 {name=p30 lab=sb0}
C {ipin.sym} -200 600 0 0 {name=p31 lab=db5}
C {ipin.sym} -200 620 0 0 {name=p32 lab=db4}
C {ipin.sym} -200 640 0 0 {name=p33 lab=db3}
C {ipin.sym} -200 660 0 0 {name=p34 lab=db2}
C {ipin.sym} -200 680 0 0 {name=p35 lab=db1}
C {ipin.sym} -200 700 0 0 {name=p36 lab=db0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mfa l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l37 lab=fa}
C {lab_pin.sym} -20 0 0 0 {name=l38 lab=en_a}
C {lab_pin.sym} 20 30 0 1 {name=l39 lab=ta}
C {lab_pin.sym} 20 0 0 1 {name=l40 lab=vss}
T {feed to ladder: one unit} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mia l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l41 lab=fa}
C {lab_pin.sym} 180 0 0 0 {name=l42 lab=en_an}
C {lab_pin.sym} 220 30 0 1 {name=l43 lab=vbuf}
C {lab_pin.sym} 220 0 0 1 {name=l44 lab=vss}
T {idle feed into vbuf} 140 45 0 0 0.2 0.2 {}
C {trip_mocd.sym} 600 300 0 0 {name=xla}
C {lab_pin.sym} 560 110 0 0 {name=l45 lab=vgl}
C {lab_pin.sym} 560 490 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 510 160 0 0 {name=l47 lab=ta}
C {lab_pin.sym} 510 180 0 0 {name=l48 lab=in}
C {lab_pin.sym} 510 200 0 0 {name=l49 lab=vbuf}
C {lab_pin.sym} 510 220 0 0 {name=l50 lab=sa5}
C {lab_pin.sym} 510 240 0 0 {name=l51 lab=sa4}
C {lab_pin.sym} 510 260 0 0 {name=l52 lab=sa3}
C {lab_pin.sym} 510 280 0 0 {name=l53 lab=sa2}
C {lab_pin.sym} 510 300 0 0 {name=l54 lab=sa1}
C {lab_pin.sym} 510 320 0 0 {name=l55 lab=sa0}
C {lab_pin.sym} 510 340 0 0 {name=l56 lab=da5}
C {lab_pin.sym} 510 360 0 0 {name=l57 lab=da4}
C {lab_pin.sym} 510 380 0 0 {name=l58 lab=da3}
C {lab_pin.sym} 510 400 0 0 {name=l59 lab=da2}
C {lab_pin.sym} 510 420 0 0 {name=l60 lab=da1}
C {lab_pin.sym} 510 440 0 0 {name=l61 lab=da0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mfb l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l62 lab=fb}
C {lab_pin.sym} -20 300 0 0 {name=l63 lab=en_b}
C {lab_pin.sym} 20 330 0 1 {name=l64 lab=tb}
C {lab_pin.sym} 20 300 0 1 {name=l65 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=Mib l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l66 lab=fb}
C {lab_pin.sym} 180 300 0 0 {name=l67 lab=en_bn}
C {lab_pin.sym} 220 330 0 1 {name=l68 lab=vbuf}
C {lab_pin.sym} 220 300 0 1 {name=l69 lab=vss}
C {trip_mocd.sym} 600 750 0 0 {name=xlb}
C {lab_pin.sym} 560 560 0 0 {name=l70 lab=vgl}
C {lab_pin.sym} 560 940 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 510 610 0 0 {name=l72 lab=tb}
C {lab_pin.sym} 510 630 0 0 {name=l73 lab=in}
C {lab_pin.sym} 510 650 0 0 {name=l74 lab=vbuf}
C {lab_pin.sym} 510 670 0 0 {name=l75 lab=sb5}
C {lab_pin.sym} 510 690 0 0 {name=l76 lab=sb4}
C {lab_pin.sym} 510 710 0 0 {name=l77 lab=sb3}
C {lab_pin.sym} 510 730 0 0 {name=l78 lab=sb2}
C {lab_pin.sym} 510 750 0 0 {name=l79 lab=sb1}
C {lab_pin.sym} 510 770 0 0 {name=l80 lab=sb0}
C {lab_pin.sym} 510 790 0 0 {name=l81 lab=db5}
C {lab_pin.sym} 510 810 0 0 {name=l82 lab=db4}
C {lab_pin.sym} 510 830 0 0 {name=l83 lab=db3}
C {lab_pin.sym} 510 850 0 0 {name=l84 lab=db2}
C {lab_pin.sym} 510 870 0 0 {name=l85 lab=db1}
C {lab_pin.sym} 510 890 0 0 {name=l86 lab=db0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Mm1 l=4.8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l87 lab=n2}
C {lab_pin.sym} 980 0 0 0 {name=l88 lab=on}
C {lab_pin.sym} 1020 30 0 1 {name=l89 lab=in}
C {lab_pin.sym} 1020 0 0 1 {name=l90 lab=vss}
T {M1: W/L of four units in series on 1/16 of their gate area, g1 about 15 uS at tt} 940 45 0 0 0.2 0.2 {}
