* startup: vdd ramps from 0 in 10 us, once with pd low and once with pd high until after the ramp
.include spice/trip_top.spice
.include benches/fixture.spice
.param dvdd={2.4-vdd}

* supply ramps of the IP and its reference source; the control logic's supply stays up
vsupply vdd 0 pwl(0 0 10u {vdd} 100u {vdd} 102u 0 107u 0 117u {vdd})
vbench vddb 0 pwl(0 0 10u {vdd} 100u {vdd} 102u 0 107u 0 117u {vdd})
vdigital dvdd 0 {dvdd}

* I_REF and photodiode (sig in uA)
* Each start is followed by slow crossings (5 nA/us within 50 nA) of the upper trip, then the lower.
* First start at alpha 3/4, beta 1/4; second at alpha 1/4, beta 3/4.
xiref vddb 0 irefb iref_source
viref irefb iref 0
vsig sig 0 pwl(0 0 25u 0 32u 0.70 52u 0.80 60u -0.20 80u -0.30 85u 0
+ 140u 0 142u 0.20 162u 0.30 172u -0.70 192u -0.80 200u 0)
xpd in 0 sig photodiode

* pd low through the first start; high from 99 us through the second ramp, released at 122 us
vpd pdd 0 pwl(0 0 99u 0 99.002u {dvdd} 122u {dvdd} 122.002u 0)
rpd pdd pd 2k
xa a5 a4 a3 a2 a1 a0 0 code_word level={dvdd} first=47 second=15 tchange=104u
xb b5 b4 b3 b2 b1 b0 0 code_word level={dvdd} first=15 second=47 tchange=104u

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

.control
save v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
tran 20n 205u 0 100n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
