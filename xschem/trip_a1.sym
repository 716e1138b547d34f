v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
L 7 0 -90 0 -70 {}
T {vdd} 4 -68 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
L 7 0 70 0 90 {}
T {vss} 4 54 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=park dir=in}
L 7 -80 -50 -60 -50 {}
T {park} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=pdb dir=in}
L 7 -80 -30 -60 -30 {}
T {pdb} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=nbias dir=inout}
L 7 -80 -10 -60 -10 {}
T {nbias} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=inp dir=in}
L 7 -80 10 -60 10 {}
T {inp} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=inout}
L 7 -80 30 -60 30 {}
T {inn} -55 24 0 0 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=out dir=out}
L 7 60 -50 80 -50 {}
T {out} 55 -56 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=fb dir=inout}
L 7 60 -30 80 -30 {}
T {fb} 55 -36 0 1 0.2 0.2 {}
T {@symname} -40 -16 0 0 0.2 0.2 {}
T {@name} -40 4 0 0 0.2 0.2 {}
