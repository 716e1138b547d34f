v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -340 100 -340 {}
L 4 100 -340 100 340 {}
L 4 100 340 -100 340 {}
L 4 -100 340 -100 -340 {}
B 5 -2.5 -362.5 2.5 -357.5 {name=vdd dir=inout}
L 7 0 -360 0 -340 {}
T {vdd} 4 -338 0 0 0.2 0.2 {}
B 5 -2.5 357.5 2.5 362.5 {name=vss dir=inout}
L 7 0 340 0 360 {}
T {vss} 4 324 0 0 0.2 0.2 {}
B 5 -122.5 -312.5 -117.5 -307.5 {name=pd_in dir=in}
L 7 -120 -310 -100 -310 {}
T {pd_in} -95 -316 0 0 0.2 0.2 {}
B 5 -122.5 -292.5 -117.5 -287.5 {name=a5 dir=in}
L 7 -120 -290 -100 -290 {}
T {a5} -95 -296 0 0 0.2 0.2 {}
B 5 -122.5 -272.5 -117.5 -267.5 {name=a4 dir=in}
L 7 -120 -270 -100 -270 {}
T {a4} -95 -276 0 0 0.2 0.2 {}
B 5 -122.5 -252.5 -117.5 -247.5 {name=a3 dir=in}
L 7 -120 -250 -100 -250 {}
T {a3} -95 -256 0 0 0.2 0.2 {}
B 5 -122.5 -232.5 -117.5 -227.5 {name=a2 dir=in}
L 7 -120 -230 -100 -230 {}
T {a2} -95 -236 0 0 0.2 0.2 {}
B 5 -122.5 -212.5 -117.5 -207.5 {name=a1 dir=in}
L 7 -120 -210 -100 -210 {}
T {a1} -95 -216 0 0 0.2 0.2 {}
B 5 -122.5 -192.5 -117.5 -187.5 {name=a0 dir=in}
L 7 -120 -190 -100 -190 {}
T {a0} -95 -196 0 0 0.2 0.2 {}
B 5 -122.5 -172.5 -117.5 -167.5 {name=b5 dir=in}
L 7 -120 -170 -100 -170 {}
T {b5} -95 -176 0 0 0.2 0.2 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=b4 dir=in}
L 7 -120 -150 -100 -150 {}
T {b4} -95 -156 0 0 0.2 0.2 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=b3 dir=in}
L 7 -120 -130 -100 -130 {}
T {b3} -95 -136 0 0 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=b2 dir=in}
L 7 -120 -110 -100 -110 {}
T {b2} -95 -116 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=b1 dir=in}
L 7 -120 -90 -100 -90 {}
T {b1} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=b0 dir=in}
L 7 -120 -70 -100 -70 {}
T {b0} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=cmp dir=in}
L 7 -120 -50 -100 -50 {}
T {cmp} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=ihold dir=inout}
L 7 -120 -10 -100 -10 {}
T {ihold} -95 -16 0 0 0.2 0.2 {}
B 5 117.5 -312.5 122.5 -307.5 {name=pd dir=out}
L 7 100 -310 120 -310 {}
T {pd} 95 -316 0 1 0.2 0.2 {}
B 5 117.5 -292.5 122.5 -287.5 {name=pdb dir=out}
L 7 100 -290 120 -290 {}
T {pdb} 95 -296 0 1 0.2 0.2 {}
B 5 117.5 -272.5 122.5 -267.5 {name=hold dir=out}
L 7 100 -270 120 -270 {}
T {hold} 95 -276 0 1 0.2 0.2 {}
B 5 117.5 -252.5 122.5 -247.5 {name=en_a dir=out}
L 7 100 -250 120 -250 {}
T {en_a} 95 -256 0 1 0.2 0.2 {}
B 5 117.5 -232.5 122.5 -227.5 {name=en_an dir=out}
L 7 100 -230 120 -230 {}
T {en_an} 95 -236 0 1 0.2 0.2 {}
B 5 117.5 -212.5 122.5 -207.5 {name=en_b dir=out}
L 7 100 -210 120 -210 {}
T {en_b} 95 -216 0 1 0.2 0.2 {}
B 5 117.5 -192.5 122.5 -187.5 {name=en_bn dir=out}
L 7 100 -190 120 -190 {}
T {en_bn} 95 -196 0 1 0.2 0.2 {}
B 5 117.5 -172.5 122.5 -167.5 {name=sa5 dir=out}
L 7 100 -170 120 -170 {}
T {sa5} 95 -176 0 1 0.2 0.2 {}
B 5 117.5 -152.5 122.5 -147.5 {name=sa4 dir=out}
L 7 100 -150 120 -150 {}
T {sa4} 95 -156 0 1 0.2 0.2 {}
B 5 117.5 -132.5 122.5 -127.5 {name=sa3 dir=out}
L 7 100 -130 120 -130 {}
T {sa3} 95 -136 0 1 0.2 0.2 {}
B 5 117.5 -112.5 122.5 -107.5 {name=sa2 dir=out}
L 7 100 -110 120 -110 {}
T {sa2} 95 -116 0 1 0.2 0.2 {}
B 5 117.5 -92.5 122.5 -87.5 {name=sa1 dir=out}
L 7 100 -90 120 -90 {}
T {sa1} 95 -96 0 1 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=sa0 dir=out}
L 7 100 -70 120 -70 {}
T {sa0} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=da5 dir=out}
L 7 100 -50 120 -50 {}
T {da5} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=da4 dir=out}
L 7 100 -30 120 -30 {}
T {da4} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=da3 dir=out}
L 7 100 -10 120 -10 {}
T {da3} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=da2 dir=out}
L 7 100 10 120 10 {}
T {da2} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=da1 dir=out}
L 7 100 30 120 30 {}
T {da1} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=da0 dir=out}
L 7 100 50 120 50 {}
T {da0} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=sb5 dir=out}
L 7 100 70 120 70 {}
T {sb5} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=sb4 dir=out}
L 7 100 90 120 90 {}
T {sb4} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=sb3 dir=out}
L 7 100 110 120 110 {}
T {sb3} 95 104 0 1 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=sb2 dir=out}
L 7 100 130 120 130 {}
T {sb2} 95 124 0 1 0.2 0.2 {}
B 5 117.5 147.5 122.5 152.5 {name=sb1 dir=out}
L 7 100 150 120 150 {}
T {sb1} 95 144 0 1 0.2 0.2 {}
B 5 117.5 167.5 122.5 172.5 {name=sb0 dir=out}
L 7 100 170 120 170 {}
T {sb0} 95 164 0 1 0.2 0.2 {}
B 5 117.5 187.5 122.5 192.5 {name=db5 dir=out}
L 7 100 190 120 190 {}
T {db5} 95 184 0 1 0.2 0.2 {}
B 5 117.5 207.5 122.5 212.5 {name=db4 dir=out}
L 7 100 210 120 210 {}
T {db4} 95 204 0 1 0.2 0.2 {}
B 5 117.5 227.5 122.5 232.5 {name=db3 dir=out}
L 7 100 230 120 230 {}
T {db3} 95 224 0 1 0.2 0.2 {}
B 5 117.5 247.5 122.5 252.5 {name=db2 dir=out}
L 7 100 250 120 250 {}
T {db2} 95 244 0 1 0.2 0.2 {}
B 5 117.5 267.5 122.5 272.5 {name=db1 dir=out}
L 7 100 270 120 270 {}
T {db1} 95 264 0 1 0.2 0.2 {}
B 5 117.5 287.5 122.5 292.5 {name=db0 dir=out}
L 7 100 290 120 290 {}
T {db0} 95 284 0 1 0.2 0.2 {}
B 5 117.5 307.5 122.5 312.5 {name=out dir=out}
L 7 100 310 120 310 {}
T {out} 95 304 0 1 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vgl dir=in}
L 7 -120 -30 -100 -30 {}
T {vgl} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=ioff dir=inout}
L 7 -120 10 -100 10 {}
T {ioff} -95 4 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 10 0 0 0.2 0.2 {}
