* powerup: vdd ramps from 0 in 1 us with pd high, then pd falls 5 us and, in a second run, 20 us later
.include spice/trip_top.spice
.include benches/fixture.spice
.param dvdd={2.4-vdd}
.param wait=5u

* supplies: the IP and the bench's own reference ramp from 0; the control logic's is up
vsupply vdd 0 pwl(0 0 1u {vdd})
vbench vddb 0 pwl(0 0 1u {vdd})
vdigital dvdd 0 {dvdd}

* I_REF and photodiode, +1.5 I_REF (sig in uA)
xiref vddb 0 irefb iref_source
viref irefb iref 0
vsig sig 0 pwl(0 0 0.5u 0 0.6u 1.5)
xpd in 0 sig photodiode

* pd high through the ramp, released wait after vdd has settled
vpd pdd 0 pwl(0 {dvdd} {1u+wait} {dvdd} {1u+wait+2n} 0)
rpd pdd pd 2k
xa a5 a4 a3 a2 a1 a0 0 code_word level={dvdd} first=31 second=31 tchange=1
xb b5 b4 b3 b2 b1 b0 0 code_word level={dvdd} first=31 second=31 tchange=1

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

.control
save v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
set wr_singlescale
set wr_vecnames
tran 5n 17u 0 20n
wrdata powerup_5us.dat v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)

* the second run starts cold as well
alterparam wait=20u
reset
tran 5n 32u 0 20n
wrdata powerup_20us.dat v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
