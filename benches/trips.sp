* trips: slow crossings of both trips at five code pairs, codes changed in power-down
.include spice/trip_top.spice
.include benches/fixture.spice
.param dvdd={2.4-vdd}
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}

* five codes in turn, each change at the middle of a power-down
.subckt code_steps b5 b4 b3 b2 b1 b0 vss level=1.2 c1=0 c2=0 c3=0 c4=0 c5=0 t2=1 t3=2 t4=3 t5=4
v5 d5 vss pwl(0 {level*bit(c1,5)} {t2} {level*bit(c1,5)} {t2+2n} {level*bit(c2,5)} {t3} {level*bit(c2,5)}
+ {t3+2n} {level*bit(c3,5)} {t4} {level*bit(c3,5)} {t4+2n} {level*bit(c4,5)} {t5} {level*bit(c4,5)} {t5+2n} {level*bit(c5,5)})
v4 d4 vss pwl(0 {level*bit(c1,4)} {t2} {level*bit(c1,4)} {t2+2n} {level*bit(c2,4)} {t3} {level*bit(c2,4)}
+ {t3+2n} {level*bit(c3,4)} {t4} {level*bit(c3,4)} {t4+2n} {level*bit(c4,4)} {t5} {level*bit(c4,4)} {t5+2n} {level*bit(c5,4)})
v3 d3 vss pwl(0 {level*bit(c1,3)} {t2} {level*bit(c1,3)} {t2+2n} {level*bit(c2,3)} {t3} {level*bit(c2,3)}
+ {t3+2n} {level*bit(c3,3)} {t4} {level*bit(c3,3)} {t4+2n} {level*bit(c4,3)} {t5} {level*bit(c4,3)} {t5+2n} {level*bit(c5,3)})
v2 d2 vss pwl(0 {level*bit(c1,2)} {t2} {level*bit(c1,2)} {t2+2n} {level*bit(c2,2)} {t3} {level*bit(c2,2)}
+ {t3+2n} {level*bit(c3,2)} {t4} {level*bit(c3,2)} {t4+2n} {level*bit(c4,2)} {t5} {level*bit(c4,2)} {t5+2n} {level*bit(c5,2)})
v1 d1 vss pwl(0 {level*bit(c1,1)} {t2} {level*bit(c1,1)} {t2+2n} {level*bit(c2,1)} {t3} {level*bit(c2,1)}
+ {t3+2n} {level*bit(c3,1)} {t4} {level*bit(c3,1)} {t4+2n} {level*bit(c4,1)} {t5} {level*bit(c4,1)} {t5+2n} {level*bit(c5,1)})
v0 d0 vss pwl(0 {level*bit(c1,0)} {t2} {level*bit(c1,0)} {t2+2n} {level*bit(c2,0)} {t3} {level*bit(c2,0)}
+ {t3+2n} {level*bit(c3,0)} {t4} {level*bit(c3,0)} {t4+2n} {level*bit(c4,0)} {t5} {level*bit(c4,0)} {t5+2n} {level*bit(c5,0)})
r5 d5 b5 2k
r4 d4 b4 2k
r3 d3 b3 2k
r2 d2 b2 2k
r1 d1 b1 2k
r0 d0 b0 2k
.ends code_steps

* supplies: the IP, the bench's own reference, the control logic's
vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}
vdigital dvdd 0 {dvdd}

* I_REF and photodiode (sig in uA)
xiref vddb 0 irefb iref_source
viref irefb iref 0

* 100 nA/us between the trips, 5 nA/us within 25 nA of each ideal trip, then 100 nA further at
* 100 nA/us, so that a trip outside its slow window is still crossed; 5 us at zero after each wake
vsig sig 0 pwl(0 0 7u 0
* a = b = 0: trips +15.6 and -15.6 nA
+ 15.125u 0.040625 16.125u 0.140625 17.4375u 0.009375 27.4375u -0.040625 28.4375u -0.140625 29.84375u 0 38u 0
* a = b = 31: trips +0.5 and -0.5 uA
+ 42.75u 0.475 52.75u 0.525 53.75u 0.625 64.75u -0.475 74.75u -0.525 75.75u -0.625 82u 0 90u 0
* a = b = 63: trips +1 and -1 uA
+ 99.75u 0.975 109.75u 1.025 110.75u 1.125 131.75u -0.975 141.75u -1.025 142.75u -1.125 154u 0 162u 0
* a = 47, b = 15: trips +0.75 and -0.25 uA
+ 169.25u 0.725 179.25u 0.775 180.25u 0.875 191.25u -0.225 201.25u -0.275 202.25u -0.375 206u 0 214u 0
* a = 11, b = 52: trips +0.1875 and -0.828 uA
+ 215.625u 0.1625 225.625u 0.2125 226.625u 0.3125 237.78125u -0.803125 247.78125u -0.853125
+ 248.78125u -0.953125 258.3125u 0)
xpd in 0 sig photodiode

* power-down for 2 us between the pairs
vpd pdd 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0 31u 0 31.002u {dvdd} 33u {dvdd} 33.002u 0
+ 83u 0 83.002u {dvdd} 85u {dvdd} 85.002u 0 155u 0 155.002u {dvdd} 157u {dvdd} 157.002u 0
+ 207u 0 207.002u {dvdd} 209u {dvdd} 209.002u 0 259u 0 259.002u {dvdd})
rpd pdd pd 2k
xa a5 a4 a3 a2 a1 a0 0 code_steps level={dvdd} c1=0 c2=31 c3=63 c4=47 c5=11 t2=32u t3=84u t4=156u t5=208u
xb b5 b4 b3 b2 b1 b0 0 code_steps level={dvdd} c1=0 c2=31 c3=63 c4=15 c5=52 t2=32u t3=84u t4=156u t5=208u

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

.control
save v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(xdut.xsplit.xsteer.busy)
tran 20n 260u 0 100n
set wr_singlescale
set wr_vecnames
wrdata trips.dat v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(xdut.xsplit.xsteer.busy)
.endc
.end
