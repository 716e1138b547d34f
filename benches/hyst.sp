* hyst: alpha = beta = 1/2, slow ramps through both trips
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
vsig sig 0 pwl(0 0 10u 0 14u 0.4 214u 0.6 224u -0.4 424u -0.6 430u 0)
xpd in 0 sig photodiode

* 100 nA/us away from the trips, 1 nA/us within 100 nA of each
vpd pdd 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0)
rpd pdd pd 2k
xa a5 a4 a3 a2 a1 a0 0 code_word level={dvdd} first=31 second=31
xb b5 b4 b3 b2 b1 b0 0 code_word level={dvdd} first=31 second=31

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

.control
save v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(xdut.xsplit.ia)
tran 20n 431u 0 200n
set wr_singlescale
set wr_vecnames
wrdata hyst.dat v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(xdut.xsplit.ia)
.endc
.end
