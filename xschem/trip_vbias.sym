v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 7 0 -60 0 -40 {}
T {vdd} 4 -38 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 7 0 40 0 60 {}
T {vss} 4 24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pdb dir=in}
L 7 -100 0 -80 0 {}
T {pdb} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbias dir=out}
L 7 80 0 100 0 {}
T {vbias} 75 -6 0 1 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} -50 10 0 0 0.2 0.2 {}
