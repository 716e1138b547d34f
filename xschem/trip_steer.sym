v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -350 100 -350 {}
L 4 100 -350 100 350 {}
L 4 100 350 -100 350 {}
L 4 -100 350 -100 -350 {}
B 5 -2.5 -372.5 2.5 -367.5 {name=vdd dir=inout}
L 7 0 -370 0 -350 {}
T {vdd} 4 -348 0 0 0.2 0.2 {}
B 5 -2.5 367.5 2.5 372.5 {name=vss dir=inout}
L 7 0 350 0 370 {}
T {vss} 4 334 0 0 0.2 0.2 {}
B 5 -122.5 -322.5 -117.5 -317.5 {name=pd_in dir=in}
L 7 -120 -320 -100 -320 {}
T {pd_in} -95 -326 0 0 0.2 0.2 {}
B 5 -122.5 -302.5 -117.5 -297.5 {name=a5 dir=in}
L 7 -120 -300 -100 -300 {}
T {a5} -95 -306 0 0 0.2 0.2 {}
B 5 -122.5 -282.5 -117.5 -277.5 {name=a4 dir=in}
L 7 -120 -280 -100 -280 {}
T {a4} -95 -286 0 0 0.2 0.2 {}
B 5 -122.5 -262.5 -117.5 -257.5 {name=a3 dir=in}
L 7 -120 -260 -100 -260 {}
T {a3} -95 -266 0 0 0.2 0.2 {}
B 5 -122.5 -242.5 -117.5 -237.5 {name=a2 dir=in}
L 7 -120 -240 -100 -240 {}
T {a2} -95 -246 0 0 0.2 0.2 {}
B 5 -122.5 -222.5 -117.5 -217.5 {name=a1 dir=in}
L 7 -120 -220 -100 -220 {}
T {a1} -95 -226 0 0 0.2 0.2 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=a0 dir=in}
L 7 -120 -200 -100 -200 {}
T {a0} -95 -206 0 0 0.2 0.2 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=b5 dir=in}
L 7 -120 -180 -100 -180 {}
T {b5} -95 -186 0 0 0.2 0.2 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=b4 dir=in}
L 7 -120 -160 -100 -160 {}
T {b4} -95 -166 0 0 0.2 0.2 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=b3 dir=in}
L 7 -120 -140 -100 -140 {}
T {b3} -95 -146 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=b2 dir=in}
L 7 -120 -120 -100 -120 {}
T {b2} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=b1 dir=in}
L 7 -120 -100 -100 -100 {}
T {b1} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=b0 dir=in}
L 7 -120 -80 -100 -80 {}
T {b0} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=cmp dir=in}
L 7 -120 -60 -100 -60 {}
T {cmp} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ihold dir=inout}
L 7 -120 -40 -100 -40 {}
T {ihold} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 -322.5 122.5 -317.5 {name=pd dir=out}
L 7 100 -320 120 -320 {}
T {pd} 95 -326 0 1 0.2 0.2 {}
B 5 117.5 -302.5 122.5 -297.5 {name=pdb dir=out}
L 7 100 -300 120 -300 {}
T {pdb} 95 -306 0 1 0.2 0.2 {}
B 5 117.5 -282.5 122.5 -277.5 {name=hold dir=out}
L 7 100 -280 120 -280 {}
T {hold} 95 -286 0 1 0.2 0.2 {}
B 5 117.5 -262.5 122.5 -257.5 {name=en_a dir=out}
L 7 100 -260 120 -260 {}
T {en_a} 95 -266 0 1 0.2 0.2 {}
B 5 117.5 -242.5 122.5 -237.5 {name=en_an dir=out}
L 7 100 -240 120 -240 {}
T {en_an} 95 -246 0 1 0.2 0.2 {}
B 5 117.5 -222.5 122.5 -217.5 {name=en_b dir=out}
L 7 100 -220 120 -220 {}
T {en_b} 95 -226 0 1 0.2 0.2 {}
B 5 117.5 -202.5 122.5 -197.5 {name=en_bn dir=out}
L 7 100 -200 120 -200 {}
T {en_bn} 95 -206 0 1 0.2 0.2 {}
B 5 117.5 -182.5 122.5 -177.5 {name=sa5 dir=out}
L 7 100 -180 120 -180 {}
T {sa5} 95 -186 0 1 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=sa4 dir=out}
L 7 100 -160 120 -160 {}
T {sa4} 95 -166 0 1 0.2 0.2 {}
B 5 117.5 -142.5 122.5 -137.5 {name=sa3 dir=out}
L 7 100 -140 120 -140 {}
T {sa3} 95 -146 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=sa2 dir=out}
L 7 100 -120 120 -120 {}
T {sa2} 95 -126 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=sa1 dir=out}
L 7 100 -100 120 -100 {}
T {sa1} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=sa0 dir=out}
L 7 100 -80 120 -80 {}
T {sa0} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=da5 dir=out}
L 7 100 -60 120 -60 {}
T {da5} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=da4 dir=out}
L 7 100 -40 120 -40 {}
T {da4} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=da3 dir=out}
L 7 100 -20 120 -20 {}
T {da3} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=da2 dir=out}
L 7 100 0 120 0 {}
T {da2} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=da1 dir=out}
L 7 100 20 120 20 {}
T {da1} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=da0 dir=out}
L 7 100 40 120 40 {}
T {da0} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=sb5 dir=out}
L 7 100 60 120 60 {}
T {sb5} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=sb4 dir=out}
L 7 100 80 120 80 {}
T {sb4} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=sb3 dir=out}
L 7 100 100 120 100 {}
T {sb3} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=sb2 dir=out}
L 7 100 120 120 120 {}
T {sb2} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=sb1 dir=out}
L 7 100 140 120 140 {}
T {sb1} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=sb0 dir=out}
L 7 100 160 120 160 {}
T {sb0} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=db5 dir=out}
L 7 100 180 120 180 {}
T {db5} 95 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=db4 dir=out}
L 7 100 200 120 200 {}
T {db4} 95 194 0 1 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=db3 dir=out}
L 7 100 220 120 220 {}
T {db3} 95 214 0 1 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=db2 dir=out}
L 7 100 240 120 240 {}
T {db2} 95 234 0 1 0.2 0.2 {}
B 5 117.5 257.5 122.5 262.5 {name=db1 dir=out}
L 7 100 260 120 260 {}
T {db1} 95 254 0 1 0.2 0.2 {}
B 5 117.5 277.5 122.5 282.5 {name=db0 dir=out}
L 7 100 280 120 280 {}
T {db0} 95 274 0 1 0.2 0.2 {}
B 5 117.5 297.5 122.5 302.5 {name=out dir=out}
L 7 100 300 120 300 {}
T {out} 95 294 0 1 0.2 0.2 {}
B 5 117.5 317.5 122.5 322.5 {name=vgl dir=out}
L 7 100 320 120 320 {}
T {vgl} 95 314 0 1 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ioff dir=inout}
L 7 -120 -20 -100 -20 {}
T {ioff} -95 -26 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 10 0 0 0.2 0.2 {}
