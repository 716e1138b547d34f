v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
L 7 0 -90 0 -70 {}
T {vdd} 4 -68 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
L 7 0 70 0 90 {}
T {vss} 4 54 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=pdb dir=in}
L 7 -100 -50 -80 -50 {}
T {pdb} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=nbias dir=inout}
L 7 -100 -20 -80 -20 {}
T {nbias} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inp dir=in}
L 7 -100 20 -80 20 {}
T {inp} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=inn dir=in}
L 7 -100 50 -80 50 {}
T {inn} -75 44 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=cmp dir=out}
L 7 80 0 100 0 {}
T {cmp} 75 -6 0 1 0.2 0.2 {}
T {@symname} -30 -36 0 0 0.2 0.2 {}
T {@name} -30 -16 0 0 0.2 0.2 {}
