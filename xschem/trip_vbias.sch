v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {trip_vbias: NMOS divider of A Digitally Programmable Analog Current Schmitt Trigger, section 2.1} -400 -340 0 0 0.3 0.3 {}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=pdb}
C {opin.sym} -400 -90 0 0 {name=p4 lab=vbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MTOP1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=pdb}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=top_mid}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MTOP2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l5 lab=top_mid}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=pdb}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=vbias}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MBOTTOM1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=vbias}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=bottom_mid}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MBOTTOM2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l13 lab=bottom_mid}
C {lab_pin.sym} -20 80 0 0 {name=l14 lab=pdb}
C {lab_pin.sym} 20 110 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l16 lab=vss}
T {each divider transistor is two 0.3u/10u segments in series (W/L 0.3/20):
about 1 uA (0.65 to 1.3 uA) with the gates high, and four times the area
of one 0.15u/10u device, which halves the V_BIAS mismatch} 60 -230 0 0 0.2 0.2 {}
T {bulk at vss for all four, as in the original divider} 60 -150 0 0 0.2 0.2 {}
T {gates on pdb instead of vdd: the divider is cut in power-down
with no series switch to shift V_BIAS (under 1 nA at ff_hot)} 60 50 0 0 0.2 0.2 {}
