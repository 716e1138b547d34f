v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {trip_leak: replica of the ladders' gate current, sunk from N1} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -180 0 0 {name=p1 lab=on}
C {iopin.sym} -400 -150 0 0 {name=p2 lab=in}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -340 0 0 {name=MREPLICA l=6.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=leak}
C {lab_pin.sym} -20 -340 0 0 {name=l2 lab=on}
C {lab_pin.sym} 20 -310 0 1 {name=l3 lab=leak}
C {lab_pin.sym} 20 -340 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MDIODE l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=leak}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=leak}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MSINK l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=in}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=leak}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=vss}
T {Gate on 'on' (vdd while running, vss in power-down), drain and source on leak.
Its tunnelling tracks that of the ladder units on vgl over process and temperature.
At vdd it tunnels about 100 times more per um2 than a ladder unit at vgl, so its 3.9 um2
stand for the ladders' share on N1 and leak settles within 1 us of a wake.
Sized for 12 to 14 nA at ff_hot.} 60 -370 0 0 0.2 0.2 {}
T {Subthreshold mirror, 1:1. The diode sits at only 60 to 110 mV, so the sink runs
2 to 24 % above the replica over the corners, and the replica's size takes up the ff_hot share.} 60 -120 0 0 0.2 0.2 {}
