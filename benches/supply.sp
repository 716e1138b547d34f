* supply: active current at alpha = beta = 1/2, then power-down with every input high, entered during a hold-off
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
* out rises 0.2 to 0.4 us before power-down, so power-down falls inside the decision hold-off
vsig sig 0 pwl(0 0 29.6u 0 29.61u 1.5 31u 1.5 31.1u 0)
xpd in 0 sig photodiode

vpd pdd 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0 30u 0 30.002u {dvdd})
rpd pdd pd 2k
xa a5 a4 a3 a2 a1 a0 0 code_word level={dvdd} first=31 second=63 tchange=32u
xb b5 b4 b3 b2 b1 b0 0 code_word level={dvdd} first=31 second=63 tchange=32u

* output resistance of the reference source, on a copy of it
xprobe vddb 0 probe iref_source
vprobe probe 0 dc 0.5 ac 1

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

.control
* Small-signal, because a DC difference of 0.2 nA sits at the solver's current tolerance.
ac lin 1 1k 1k
let gohm = -1 / real(i(vprobe)) / 1e9
echo "iref_rout_gohm = $&gohm"
save v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) i(vsupply) i(viref)
tran 20n 75u 0 100n
set wr_singlescale
set wr_vecnames
wrdata supply.dat v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) i(vsupply) i(viref)
.endc
.end
