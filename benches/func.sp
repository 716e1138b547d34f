* func: wake, triangle at alpha 3/4 beta 1/4, power-down, codes to 1/64, wake, triangle, power-down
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
vsig sig 0 pwl(0 0 10u 0 60u 1.5 160u -1.5 210u 0 230u 0 280u 1.5 380u -1.5 430u 0)
xpd in 0 sig photodiode

* power-down and codes, changed only in power-down
vpd pdd 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0 215u 0 215.002u {dvdd} 222u {dvdd} 222.002u 0
+ 435u 0 435.002u {dvdd})
rpd pdd pd 2k
xa a5 a4 a3 a2 a1 a0 0 code_word level={dvdd} first=47 second=0 tchange=218u
xb b5 b4 b3 b2 b1 b0 0 code_word level={dvdd} first=15 second=0 tchange=218u

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

* watchdog: total swing of out, in volts (four edges make about 4.8 V)
* The run stops once out has swung through three times that, as an oscillating circuit would,
* and the edges that never came are then counted as missing. The swing is that of a 1 ns low-pass
* copy of out, from its resistor current, because ddt(v(out)) read tens of volts of noise from the
* picosecond steps of a decision at ss_cold. The absolute value is rounded over 1 uV so that the
* operating point converges.
eswing outcopy 0 out 0 1
rswingf outcopy outfilter 1k
cswingf outfilter 0 1p
bswing 0 swing i = (sqrt((v(outcopy) - v(outfilter))**2 + 1e-12) - 1e-6) / 1n
cswing swing 0 1
rswing swing 0 1e12

.control
save v(swing) v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
stop when v(swing) > 15
tran 20n 440u 0 100n
set wr_singlescale
set wr_vecnames
wrdata func.dat v(swing) v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
