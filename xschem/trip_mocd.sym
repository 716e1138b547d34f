v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -170 70 -170 {}
L 4 70 -170 70 170 {}
L 4 70 170 -70 170 {}
L 4 -70 170 -70 -170 {}
B 5 -42.5 -192.5 -37.5 -187.5 {name=vgl dir=in}
L 7 -40 -190 -40 -170 {}
T {vgl} -37 -166 0 0 0.15 0.15 {}
B 5 -42.5 187.5 -37.5 192.5 {name=vss dir=inout}
L 7 -40 190 -40 170 {}
T {vss} -37 154 0 0 0.15 0.15 {}
B 5 -92.5 -142.5 -87.5 -137.5 {name=top dir=inout}
L 7 -90 -140 -70 -140 {}
T {top} -65 -146 0 0 0.15 0.15 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=sum dir=inout}
L 7 -90 -120 -70 -120 {}
T {sum} -65 -126 0 0 0.15 0.15 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=dump dir=inout}
L 7 -90 -100 -70 -100 {}
T {dump} -65 -106 0 0 0.15 0.15 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=s5 dir=in}
L 7 -90 -80 -70 -80 {}
T {s5} -65 -86 0 0 0.15 0.15 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=s4 dir=in}
L 7 -90 -60 -70 -60 {}
T {s4} -65 -66 0 0 0.15 0.15 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=s3 dir=in}
L 7 -90 -40 -70 -40 {}
T {s3} -65 -46 0 0 0.15 0.15 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=s2 dir=in}
L 7 -90 -20 -70 -20 {}
T {s2} -65 -26 0 0 0.15 0.15 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=s1 dir=in}
L 7 -90 0 -70 0 {}
T {s1} -65 -6 0 0 0.15 0.15 {}
B 5 -92.5 17.5 -87.5 22.5 {name=s0 dir=in}
L 7 -90 20 -70 20 {}
T {s0} -65 14 0 0 0.15 0.15 {}
B 5 -92.5 37.5 -87.5 42.5 {name=d5 dir=in}
L 7 -90 40 -70 40 {}
T {d5} -65 34 0 0 0.15 0.15 {}
B 5 -92.5 57.5 -87.5 62.5 {name=d4 dir=in}
L 7 -90 60 -70 60 {}
T {d4} -65 54 0 0 0.15 0.15 {}
B 5 -92.5 77.5 -87.5 82.5 {name=d3 dir=in}
L 7 -90 80 -70 80 {}
T {d3} -65 74 0 0 0.15 0.15 {}
B 5 -92.5 97.5 -87.5 102.5 {name=d2 dir=in}
L 7 -90 100 -70 100 {}
T {d2} -65 94 0 0 0.15 0.15 {}
B 5 -92.5 117.5 -87.5 122.5 {name=d1 dir=in}
L 7 -90 120 -70 120 {}
T {d1} -65 114 0 0 0.15 0.15 {}
B 5 -92.5 137.5 -87.5 142.5 {name=d0 dir=in}
L 7 -90 140 -70 140 {}
T {d0} -65 134 0 0 0.15 0.15 {}
T {@symname} -60 -10 0 0 0.2 0.2 {}
T {@name} -60 8 0 0 0.2 0.2 {}
