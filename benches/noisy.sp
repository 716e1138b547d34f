* noisy: slow crossings of both trips at codes 31 and 63 with a seeded noise current at the input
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

* 100 nA/us between the trips, 5 nA/us within 25 nA of each ideal trip; 5 us at zero after each wake
vramp ramp 0 pwl(0 0 7u 0
* a = b = 31: trips +0.5 and -0.5 uA
+ 11.75u 0.475 21.75u 0.525 22.75u 0.625 33.75u -0.475 43.75u -0.525 44.75u -0.625 51u 0 59u 0
* a = b = 63: trips +1 and -1 uA
+ 68.75u 0.975 78.75u 1.025 79.75u 1.125 100.75u -0.975 110.75u -1.025 111.75u -1.125 123u 0)

* Gaussian noise of 25 nA rms, a new value every 100 ns, repeatable with the run's seed.
* innoise puts 0.69 to 1.03 mV rms at A2's input over the corners, as much as 8.6 to 22.5 nA of
* input current at low frequency would; 25 nA covers the worst corner (ff_cold).
vnoise sig ramp dc 0 trrandom(2 100n 0 0.025 0)
xpd in 0 sig photodiode

vpd pdd 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0 52u 0 52.002u {dvdd} 54u {dvdd} 54.002u 0 124u 0 124.002u {dvdd})
rpd pdd pd 2k
xa a5 a4 a3 a2 a1 a0 0 code_word level={dvdd} first=31 second=63 tchange=53u
xb b5 b4 b3 b2 b1 b0 0 code_word level={dvdd} first=31 second=63 tchange=53u

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

.control
save v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
tran 20n 125u 0 100n
set wr_singlescale
set wr_vecnames
wrdata noisy.dat v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
