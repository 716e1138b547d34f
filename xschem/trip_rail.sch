v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {trip_rail: ladder gate rail, two core units in series as a diode on vbuf} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -150 0 0 {name=p2 lab=pd}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=vbuf}
C {iopin.sym} -400 -90 0 0 {name=p4 lab=vgl}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -340 0 0 {name=MRAIL1 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=vgl}
C {lab_pin.sym} -20 -340 0 0 {name=l2 lab=vgl}
C {lab_pin.sym} 20 -310 0 1 {name=l3 lab=rail_1}
C {lab_pin.sym} 20 -340 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MRAIL2 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l5 lab=rail_1}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=vgl}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=vbuf}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MPULL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l13 lab=vgl}
C {lab_pin.sym} -20 -40 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 20 -10 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -40 0 1 {name=l16 lab=vss}
T {Core units (W and L as in unit_cells.py), fed about 1.8 uA (irail of trip_bias) into vgl.
Two in series put vgl about 0.5 V above vbuf over the corners, and the
ladder units see the replica's threshold and body effect.} 60 -370 0 0 0.2 0.2 {}
T {The rail charges about 4 pF of ladder gates from this current alone,
so no MIM is added.} 60 -220 0 0 0.2 0.2 {}
T {pulls vgl to vss in power-down} 60 -40 0 0 0.2 0.2 {}
