v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -140 0 0 {name=p3 lab=park}
C {ipin.sym} -800 -110 0 0 {name=p4 lab=pdb}
C {iopin.sym} -800 -80 0 0 {name=p5 lab=nbias}
C {ipin.sym} -800 -50 0 0 {name=p6 lab=inp}
C {iopin.sym} -800 -20 0 0 {name=p7 lab=inn}
C {opin.sym} -800 10 0 0 {name=p8 lab=out}
C {iopin.sym} -800 40 0 0 {name=p9 lab=fb}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=Mtail l=2u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -250 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 620 -220 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 -250 0 1 {name=l12 lab=vdd}
T {Ten bias units give a 10 uA tail} 580 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -100 0 0 {name=Minn l=1u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -130 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 330 -100 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 370 -70 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 370 -100 0 1 {name=l16 lab=vdd}
T {48 um2 in weak inversion gives 0.45 mV offset sigma} 330 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=Minp l=1u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 980 -100 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 1020 -70 0 1 {name=l19 lab=stage1}
C {lab_pin.sym} 1020 -100 0 1 {name=l20 lab=vdd}
T {Matched to Minn} 980 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 80 0 0 {name=Mmirror l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 50 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} 330 80 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 370 110 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 370 80 0 1 {name=l24 lab=vss}
T {16 um2 keeps the mirror offset near 0.6 mV and its pole near 35 MHz} 330 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 80 0 0 {name=Mload l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 50 0 1 {name=l25 lab=stage1}
C {lab_pin.sym} 980 80 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 1020 110 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 80 0 1 {name=l28 lab=vss}
T {Matched to Mmirror} 980 125 0 0 0.2 0.2 {}
T {output stage} 1750 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -250 0 0 {name=Msource l=2u w=9u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 -280 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1830 -250 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 1870 -220 0 1 {name=l31 lab=out}
C {lab_pin.sym} 1870 -250 0 1 {name=l32 lab=vdd}
T {18 bias units give 18 uA for the output pole} 1830 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 80 0 0 {name=Mdrive l=1.5u w=7.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 50 0 1 {name=l33 lab=out}
C {lab_pin.sym} 1830 80 0 0 {name=l34 lab=stage1}
C {lab_pin.sym} 1870 110 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1870 80 0 1 {name=l36 lab=vss}
T {Width sets Vgs equal to the mirror so the first stage balances at tt} 1830 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -100 0 0 {name=Cmiller model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1500 -70 0 1 {name=l38 lab=zero}
T {0.34 pF sets a unity gain near 45 MHz} 1480 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 80 0 0 {name=Rzero w=0.5e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 50 0 1 {name=l39 lab=zero}
C {lab_pin.sym} 1500 110 0 1 {name=l40 lab=stage1}
T {36 kOhm puts the Miller zero in the left half plane near 20 MHz} 1480 125 0 0 0.2 0.2 {}
T {feedback capacitor and park switch} 2500 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -250 0 0 {name=Cfb model=cap_cmim w=27.6e-6 l=27.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -280 0 1 {name=l41 lab=fb}
C {lab_pin.sym} 2600 -220 0 1 {name=l42 lab=inn}
T {1.15 pF across M1, zero at g1/C_f} 2580 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -50 0 0 {name=Mpark_top l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -80 0 1 {name=l43 lab=inn}
C {lab_pin.sym} 2580 -50 0 0 {name=l44 lab=park}
C {lab_pin.sym} 2620 -20 0 1 {name=l45 lab=park_mid}
C {lab_pin.sym} 2620 -50 0 1 {name=l46 lab=vss}
T {Two minimum devices in series leak about 0.15 nA at ff_hot} 2580 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 80 0 0 {name=Mpark_bottom l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 50 0 1 {name=l47 lab=park_mid}
C {lab_pin.sym} 2580 80 0 0 {name=l48 lab=park}
C {lab_pin.sym} 2620 110 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2620 80 0 1 {name=l50 lab=vss}
T {Series pair holds N1 within tens of mV while parked} 2580 125 0 0 0.2 0.2 {}
