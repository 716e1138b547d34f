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
B 5 -102.5 -22.5 -97.5 -17.5 {name=on dir=in}
L 7 -100 -20 -80 -20 {}
T {on} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=in dir=inout}
L 7 80 0 100 0 {}
T {in} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 7 0 40 0 60 {}
T {vss} 4 24 0 0 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} -50 10 0 0 0.2 0.2 {}
