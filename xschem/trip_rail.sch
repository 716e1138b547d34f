v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {trip_rail: ladder gate rail, one core unit as a diode on vbuf} -400 -340 0 0 0.3 0.3 {}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -150 0 0 {name=p2 lab=pd}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=vbuf}
C {iopin.sym} -400 -90 0 0 {name=p4 lab=vgl}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MREPLICA l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vgl}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vgl}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vbuf}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MPULL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=vgl}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=vss}
T {core unit (same W and L as xschem/unit_cells.py), fed irail from trip_bias into vgl,
so the ladder units see the replica's overdrive at every corner} 60 -230 0 0 0.2 0.2 {}
T {pulls vgl to vss in power-down} 60 -60 0 0 0.2 0.2 {}
