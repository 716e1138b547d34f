* wakesmall: release at small codes with the input at half the upper trip, out must stay low
* Beside the first wake ladder B (code 63) holds all 28 of its on units on vgl, whose charge reaches N1
* while the rail still settles. The second wake is at alpha = 1/64.
.include spice/trip_top.spice
.include benches/fixture.spice
.param dvdd={2.4-vdd}

* supplies: the IP, the bench's own reference, the control logic's
vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}
vdigital dvdd 0 {dvdd}

* I_REF and photodiode (sig in uA)
xiref vddb 0 irefb iref_source
viref irefb iref 0
* +0.5 alpha at codes 3 and 0 (sig in uA)
vsig sig 0 pwl(0 0 0.5u 0 0.6u 0.03125 15.5u 0.03125 15.6u 0.0078125 30u 0.0078125)
xpd in 0 sig photodiode

vpd pdd 0 pwl(0 {dvdd} 4u {dvdd} 4.002u 0 15u 0 15.002u {dvdd} 19u {dvdd} 19.002u 0)
rpd pdd pd 2k
xa a5 a4 a3 a2 a1 a0 0 code_word level={dvdd} first=3 second=0 tchange=17u
xb b5 b4 b3 b2 b1 b0 0 code_word level={dvdd} first=63 second=63 tchange=17u

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

.control
save v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(in) v(xdut.n2)
tran 5n 30u 0 20n
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(in) v(xdut.n2)
.endc
.end
