v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 7 0 -160 0 -140 {}
T {vdd} 4 -138 0 0 0.2 0.2 {}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
L 7 0 180 0 200 {}
T {vss} 4 164 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=iref dir=in}
L 7 -100 -100 -80 -100 {}
T {iref} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=pd dir=in}
L 7 -100 -60 -80 -60 {}
T {pd} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pdb dir=in}
L 7 -100 -20 -80 -20 {}
T {pdb} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=ia dir=out}
L 7 80 -100 100 -100 {}
T {ia} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=ib dir=out}
L 7 80 -60 100 -60 {}
T {ib} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=nb_buf dir=out}
L 7 80 -20 100 -20 {}
T {nb_buf} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=nb_a1 dir=out}
L 7 80 20 100 20 {}
T {nb_a1} 75 14 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=nb_a2 dir=out}
L 7 80 60 100 60 {}
T {nb_a2} 75 54 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=ihold dir=out}
L 7 80 100 100 100 {}
T {ihold} 75 94 0 1 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vbias dir=in}
L 7 -100 100 -80 100 {}
T {vbias} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=irail dir=out}
L 7 -100 120 -80 120 {}
T {irail} -75 114 0 0 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=ioff dir=out}
L 7 80 120 100 120 {}
T {ioff} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=ref_cascode dir=out}
L 7 80 140 100 140 {}
T {ref_cascode} 75 134 0 1 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ref_gate dir=in}
L 7 -100 140 -80 140 {}
T {ref_gate} -75 134 0 0 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=copy_cascode dir=out}
L 7 80 160 100 160 {}
T {copy_cascode} 75 154 0 1 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=copy_gate dir=in}
L 7 -100 160 -80 160 {}
T {copy_gate} -75 154 0 0 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} -50 10 0 0 0.2 0.2 {}
