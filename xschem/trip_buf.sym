v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 7 0 -80 0 -60 {}
T {vdd} 4 -58 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 0 60 0 80 {}
T {vss} 4 44 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=pdb dir=in}
L 7 -80 -40 -60 -40 {}
T {pdb} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=nbias dir=inout}
L 7 -80 -20 -60 -20 {}
T {nbias} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inp dir=in}
L 7 -80 0 -60 0 {}
T {inp} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
L 7 -80 20 -60 20 {}
T {inn} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=out}
L 7 60 -40 80 -40 {}
T {out} 55 -46 0 1 0.2 0.2 {}
T {@symname} -40 -16 0 0 0.2 0.2 {}
T {@name} -40 4 0 0 0.2 0.2 {}
