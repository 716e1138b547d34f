v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {trip_vbias: two-transistor divider after the reference paper, section 2.1} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=pdb}
C {opin.sym} -400 -90 0 0 {name=p4 lab=vbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MTOP l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=pdb}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=vbias}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MBOTTOM l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=vbias}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=pdb}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {identical 0.15u/10u: about 1 uA (0.65 to 1.3 uA) with the gates high;
the bulk of both sits at vss as in the paper, which sets V_BIAS} 60 -150 0 0 0.2 0.2 {}
T {gates on pdb instead of vdd: the divider is cut in power-down
with no series switch to shift V_BIAS (under 1 nA at ff_hot)} 60 -30 0 0 0.2 0.2 {}
