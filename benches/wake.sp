* wake: release from power-down with the input held at seven levels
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
* +1.5, -1.5, +0.5 alpha and -0.5 beta at code 31, then 0.9 of a trip at codes 31 and 63
vsig sig 0 pwl(0 0 0.5u 0 0.6u 1.5 15.5u 1.5 15.6u -1.5 30.5u -1.5 30.6u 0.25 45.5u 0.25 45.6u -0.25 60.5u -0.25 60.6u 0.45 75.5u 0.45 75.6u 0.9 90.5u 0.9 90.6u -0.9)
xpd in 0 sig photodiode

vpd pdd 0 pwl(0 {dvdd} 4u {dvdd} 4.002u 0 15u 0 15.002u {dvdd} 19u {dvdd} 19.002u 0 30u 0 30.002u {dvdd} 34u {dvdd} 34.002u 0 45u 0 45.002u {dvdd} 49u {dvdd} 49.002u 0 60u 0 60.002u {dvdd} 64u {dvdd} 64.002u 0 75u 0 75.002u {dvdd} 79u {dvdd} 79.002u 0 90u 0 90.002u {dvdd} 94u {dvdd} 94.002u 0)
rpd pdd pd 2k
xa a5 a4 a3 a2 a1 a0 0 code_word level={dvdd} first=31 second=63 tchange=76u
xb b5 b4 b3 b2 b1 b0 0 code_word level={dvdd} first=31 second=63 tchange=76u

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

.control
save v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(in) v(xdut.n2)
tran 5n 105u 0 20n
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(in) v(xdut.n2)
.endc
.end
