v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -260 70 -260 {}
L 4 70 -260 70 260 {}
L 4 70 260 -70 260 {}
L 4 -70 260 -70 -260 {}
B 5 -42.5 -282.5 -37.5 -277.5 {name=on dir=in}
L 7 -40 -280 -40 -260 {}
T {on} -37 -256 0 0 0.15 0.15 {}
B 5 -2.5 -282.5 2.5 -277.5 {name=vgl dir=in}
L 7 0 -280 0 -260 {}
T {vgl} 3 -256 0 0 0.15 0.15 {}
B 5 -42.5 277.5 -37.5 282.5 {name=vss dir=inout}
L 7 -40 280 -40 260 {}
T {vss} -37 244 0 0 0.15 0.15 {}
B 5 -92.5 -232.5 -87.5 -227.5 {name=in dir=inout}
L 7 -90 -230 -70 -230 {}
T {in} -65 -236 0 0 0.15 0.15 {}
B 5 -92.5 -212.5 -87.5 -207.5 {name=n2 dir=inout}
L 7 -90 -210 -70 -210 {}
T {n2} -65 -216 0 0 0.15 0.15 {}
B 5 -92.5 -192.5 -87.5 -187.5 {name=vbuf dir=inout}
L 7 -90 -190 -70 -190 {}
T {vbuf} -65 -196 0 0 0.15 0.15 {}
B 5 -92.5 -172.5 -87.5 -167.5 {name=fa dir=inout}
L 7 -90 -170 -70 -170 {}
T {fa} -65 -176 0 0 0.15 0.15 {}
B 5 -92.5 -152.5 -87.5 -147.5 {name=fb dir=inout}
L 7 -90 -150 -70 -150 {}
T {fb} -65 -156 0 0 0.15 0.15 {}
B 5 -92.5 -132.5 -87.5 -127.5 {name=en_a dir=in}
L 7 -90 -130 -70 -130 {}
T {en_a} -65 -136 0 0 0.15 0.15 {}
B 5 -92.5 -112.5 -87.5 -107.5 {name=en_an dir=in}
L 7 -90 -110 -70 -110 {}
T {en_an} -65 -116 0 0 0.15 0.15 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=en_b dir=in}
L 7 -90 -90 -70 -90 {}
T {en_b} -65 -96 0 0 0.15 0.15 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=en_bn dir=in}
L 7 -90 -70 -70 -70 {}
T {en_bn} -65 -76 0 0 0.15 0.15 {}
B 5 87.5 -232.5 92.5 -227.5 {name=sa5 dir=in}
L 7 90 -230 70 -230 {}
T {sa5} 65 -236 0 1 0.15 0.15 {}
B 5 87.5 -212.5 92.5 -207.5 {name=sa4 dir=in}
L 7 90 -210 70 -210 {}
T {sa4} 65 -216 0 1 0.15 0.15 {}
B 5 87.5 -192.5 92.5 -187.5 {name=sa3 dir=in}
L 7 90 -190 70 -190 {}
T {sa3} 65 -196 0 1 0.15 0.15 {}
B 5 87.5 -172.5 92.5 -167.5 {name=sa2 dir=in}
L 7 90 -170 70 -170 {}
T {sa2} 65 -176 0 1 0.15 0.15 {}
B 5 87.5 -152.5 92.5 -147.5 {name=sa1 dir=in}
L 7 90 -150 70 -150 {}
T {sa1} 65 -156 0 1 0.15 0.15 {}
B 5 87.5 -132.5 92.5 -127.5 {name=sa0 dir=in}
L 7 90 -130 70 -130 {}
T {sa0} 65 -136 0 1 0.15 0.15 {}
B 5 87.5 -112.5 92.5 -107.5 {name=da5 dir=in}
L 7 90 -110 70 -110 {}
T {da5} 65 -116 0 1 0.15 0.15 {}
B 5 87.5 -92.5 92.5 -87.5 {name=da4 dir=in}
L 7 90 -90 70 -90 {}
T {da4} 65 -96 0 1 0.15 0.15 {}
B 5 87.5 -72.5 92.5 -67.5 {name=da3 dir=in}
L 7 90 -70 70 -70 {}
T {da3} 65 -76 0 1 0.15 0.15 {}
B 5 87.5 -52.5 92.5 -47.5 {name=da2 dir=in}
L 7 90 -50 70 -50 {}
T {da2} 65 -56 0 1 0.15 0.15 {}
B 5 87.5 -32.5 92.5 -27.5 {name=da1 dir=in}
L 7 90 -30 70 -30 {}
T {da1} 65 -36 0 1 0.15 0.15 {}
B 5 87.5 -12.5 92.5 -7.5 {name=da0 dir=in}
L 7 90 -10 70 -10 {}
T {da0} 65 -16 0 1 0.15 0.15 {}
B 5 87.5 7.5 92.5 12.5 {name=sb5 dir=in}
L 7 90 10 70 10 {}
T {sb5} 65 4 0 1 0.15 0.15 {}
B 5 87.5 27.5 92.5 32.5 {name=sb4 dir=in}
L 7 90 30 70 30 {}
T {sb4} 65 24 0 1 0.15 0.15 {}
B 5 87.5 47.5 92.5 52.5 {name=sb3 dir=in}
L 7 90 50 70 50 {}
T {sb3} 65 44 0 1 0.15 0.15 {}
B 5 87.5 67.5 92.5 72.5 {name=sb2 dir=in}
L 7 90 70 70 70 {}
T {sb2} 65 64 0 1 0.15 0.15 {}
B 5 87.5 87.5 92.5 92.5 {name=sb1 dir=in}
L 7 90 90 70 90 {}
T {sb1} 65 84 0 1 0.15 0.15 {}
B 5 87.5 107.5 92.5 112.5 {name=sb0 dir=in}
L 7 90 110 70 110 {}
T {sb0} 65 104 0 1 0.15 0.15 {}
B 5 87.5 127.5 92.5 132.5 {name=db5 dir=in}
L 7 90 130 70 130 {}
T {db5} 65 124 0 1 0.15 0.15 {}
B 5 87.5 147.5 92.5 152.5 {name=db4 dir=in}
L 7 90 150 70 150 {}
T {db4} 65 144 0 1 0.15 0.15 {}
B 5 87.5 167.5 92.5 172.5 {name=db3 dir=in}
L 7 90 170 70 170 {}
T {db3} 65 164 0 1 0.15 0.15 {}
B 5 87.5 187.5 92.5 192.5 {name=db2 dir=in}
L 7 90 190 70 190 {}
T {db2} 65 184 0 1 0.15 0.15 {}
B 5 87.5 207.5 92.5 212.5 {name=db1 dir=in}
L 7 90 210 70 210 {}
T {db1} 65 204 0 1 0.15 0.15 {}
B 5 87.5 227.5 92.5 232.5 {name=db0 dir=in}
L 7 90 230 70 230 {}
T {db0} 65 224 0 1 0.15 0.15 {}
T {@symname} -60 -10 0 0 0.2 0.2 {}
T {@name} -60 8 0 0 0.2 0.2 {}
