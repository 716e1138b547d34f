v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -140 0 0 {name=p3 lab=pdb}
C {iopin.sym} -800 -110 0 0 {name=p4 lab=nbias}
C {ipin.sym} -800 -80 0 0 {name=p5 lab=inp}
C {ipin.sym} -800 -50 0 0 {name=p6 lab=inn}
C {opin.sym} -800 -20 0 0 {name=p7 lab=out}
T {bias} -450 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -250 0 0 {name=Mbias l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -280 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -370 -250 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} -330 -220 0 1 {name=l3 lab=nbias}
C {lab_pin.sym} -330 -250 0 1 {name=l4 lab=vdd}
T {1 uA unit, 2 um long for low off current at ff_hot} -370 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -80 0 0 {name=Mclamp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -110 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -370 -80 0 0 {name=l6 lab=pdb}
C {lab_pin.sym} -330 -50 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} -330 -80 0 1 {name=l8 lab=vdd}
T {Narrow minimum device leaks about 40 pA when off} -370 -35 0 0 0.2 0.2 {}
T {input stage} 500 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=Mtail l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -250 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 620 -220 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 -250 0 1 {name=l12 lab=vdd}
T {One bias unit, 1 uA tail} 580 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -100 0 0 {name=Minn l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -130 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 330 -100 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 370 -70 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 370 -100 0 1 {name=l16 lab=vdd}
T {Weak inversion and 4 um length for first stage gain} 330 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=Minp l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 980 -100 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 1020 -70 0 1 {name=l19 lab=stage1}
C {lab_pin.sym} 1020 -100 0 1 {name=l20 lab=vdd}
T {Matched to Minn} 980 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 80 0 0 {name=Mmirror l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 50 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} 330 80 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 370 110 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 370 80 0 1 {name=l24 lab=vss}
T {Long and strongly inverted for low output conductance} 330 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 80 0 0 {name=Mload l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 50 0 1 {name=l25 lab=stage1}
C {lab_pin.sym} 980 80 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 1020 110 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 80 0 1 {name=l28 lab=vss}
T {Matched to Mmirror} 980 125 0 0 0.2 0.2 {}
T {output stage} 1750 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -250 0 0 {name=Msource l=2u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 -280 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1830 -250 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 1870 -220 0 1 {name=l31 lab=out}
C {lab_pin.sym} 1870 -250 0 1 {name=l32 lab=vdd}
T {Four bias units, 4 uA covers the 1 uA feed steps} 1830 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 80 0 0 {name=Mdrive l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 50 0 1 {name=l33 lab=out}
C {lab_pin.sym} 1830 80 0 0 {name=l34 lab=stage1}
C {lab_pin.sym} 1870 110 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1870 80 0 1 {name=l36 lab=vss}
T {Vgs close to the mirror keeps Mload saturated at ff_hot} 1830 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -100 0 0 {name=Cmiller model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1500 -70 0 1 {name=l38 lab=zero}
T {1.54 pF sets the loop crossover near 1 MHz} 1480 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 80 0 0 {name=Rzero w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 50 0 1 {name=l39 lab=zero}
C {lab_pin.sym} 1500 110 0 1 {name=l40 lab=stage1}
T {About 77 kOhm puts the Miller zero in the left half plane} 1480 125 0 0 0.2 0.2 {}
T {decoupling} 2500 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -250 0 0 {name=Cdecouple model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -280 0 1 {name=l41 lab=out}
C {lab_pin.sym} 2600 -220 0 1 {name=l42 lab=vss}
T {0.94 pF absorbs switch edges on vbuf} 2580 -205 0 0 0.2 0.2 {}
