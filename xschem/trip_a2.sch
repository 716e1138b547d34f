v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=pdb}
C {iopin.sym} -400 60 0 0 {name=p4 lab=nbias}
C {ipin.sym} -400 80 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 100 0 0 {name=p6 lab=inn}
C {opin.sym} -400 120 0 0 {name=p7 lab=cmp}

T {bias} -20 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nbias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 uA diode, same L as the tails} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=pdb}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {bias gate clamp, small} 60 190 0 0 0.2 0.2 {}

T {input stage} 380 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MT1 l=2u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=s1}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
T {3 uA tail} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M1 l=2u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=s1}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=x1}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M2 l=2u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l17 lab=s1}
C {lab_pin.sym} 580 200 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 620 230 0 1 {name=l19 lab=x2}
C {lab_pin.sym} 620 200 0 1 {name=l20 lab=vdd}
T {60 um2 each, about 0.4 mV pair offset, weak inversion} 660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=R1 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 420 370 0 1 {name=l21 lab=x1}
C {lab_pin.sym} 420 430 0 1 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 620 400 0 0 {name=R2 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 620 370 0 1 {name=l23 lab=x2}
C {lab_pin.sym} 620 430 0 1 {name=l24 lab=vss}
T {250 kohm poly loads, gain about 8.5 with no clamping} 660 390 0 0 0.2 0.2 {}
T {NMOS diode loads of equal offset would need about 20 um2 of gate on each node.} 660 410 0 0 0.2 0.2 {}

T {second stage} 880 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MT2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 920 30 0 1 {name=l27 lab=s2}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=vdd}
T {1 uA tail} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M3 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l29 lab=s2}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=x1}
C {lab_pin.sym} 920 230 0 1 {name=l31 lab=d3}
C {lab_pin.sym} 920 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M4 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l33 lab=s2}
C {lab_pin.sym} 1080 200 0 0 {name=l34 lab=x2}
C {lab_pin.sym} 1120 230 0 1 {name=l35 lab=d4}
C {lab_pin.sym} 1120 200 0 1 {name=l36 lab=vdd}
T {weak inversion, short L keeps x light} 1160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M5 l=3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l37 lab=d3}
C {lab_pin.sym} 880 400 0 0 {name=l38 lab=d3}
C {lab_pin.sym} 920 430 0 1 {name=l39 lab=ns}
C {lab_pin.sym} 920 400 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=M6 l=3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l41 lab=d4}
C {lab_pin.sym} 1080 400 0 0 {name=l42 lab=d4}
C {lab_pin.sym} 1120 430 0 1 {name=l43 lab=ns}
C {lab_pin.sym} 1120 400 0 1 {name=l44 lab=vss}
T {L 3u for mirror offset} 1160 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MFOOT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l45 lab=ns}
C {lab_pin.sym} 980 600 0 0 {name=l46 lab=pdb}
C {lab_pin.sym} 1020 630 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l48 lab=vss}
T {Footer under every NMOS of the mirror bank. Long NMOS leak about 8 nA/um at ff_hot with VGS = 0,} 1060 580 0 0 0.2 0.2 {}
T {so the short off footer carries the power-down leakage instead.} 1060 600 0 0 0.2 0.2 {}

T {output stage} 1380 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M9 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l50 lab=pm}
C {lab_pin.sym} 1420 30 0 1 {name=l51 lab=pm}
C {lab_pin.sym} 1420 0 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M10 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l54 lab=pm}
C {lab_pin.sym} 1620 30 0 1 {name=l55 lab=y}
C {lab_pin.sym} 1620 0 0 1 {name=l56 lab=vdd}
T {1 uA mirror, two fingers halve the drain on y} 1660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MPY l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l58 lab=pdb}
C {lab_pin.sym} 1920 30 0 1 {name=l59 lab=y}
C {lab_pin.sym} 1920 0 0 1 {name=l60 lab=vdd}
T {holds cmp low in power-down} 1960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MC7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l61 lab=pm}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=pm}
C {lab_pin.sym} 1420 230 0 1 {name=l63 lab=c7}
C {lab_pin.sym} 1420 200 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MC8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l65 lab=y}
C {lab_pin.sym} 1580 200 0 0 {name=l66 lab=pm}
C {lab_pin.sym} 1620 230 0 1 {name=l67 lab=c8}
C {lab_pin.sym} 1620 200 0 1 {name=l68 lab=vss}
T {Cascodes on pm hold M7 and M8 at equal VDS, so y balances at pm with high gain.} 1660 190 0 0 0.2 0.2 {}
T {Without them the NMOS output conductance leaves 0.7 mV of systematic offset at ff_hot.} 1660 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M7 l=3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l69 lab=c7}
C {lab_pin.sym} 1380 400 0 0 {name=l70 lab=d4}
C {lab_pin.sym} 1420 430 0 1 {name=l71 lab=ns}
C {lab_pin.sym} 1420 400 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M8 l=3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l73 lab=c8}
C {lab_pin.sym} 1580 400 0 0 {name=l74 lab=d3}
C {lab_pin.sym} 1620 430 0 1 {name=l75 lab=ns}
C {lab_pin.sym} 1620 400 0 1 {name=l76 lab=vss}
T {twice M5, 1 uA per branch} 1660 390 0 0 0.2 0.2 {}

T {output inverter} 2180 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l78 lab=y}
C {lab_pin.sym} 2220 30 0 1 {name=l79 lab=cmp}
C {lab_pin.sym} 2220 0 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l81 lab=cmp}
C {lab_pin.sym} 2180 200 0 0 {name=l82 lab=y}
C {lab_pin.sym} 2220 230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2220 200 0 1 {name=l84 lab=vss}
T {Small gates keep y near 5 fF. The wide PMOS lifts the threshold toward pm,} 2260 90 0 0 0.2 0.2 {}
T {which sits high at ff_hot.} 2260 110 0 0 0.2 0.2 {}
