* model bench: the model on the sine20k stimulus at @FREQUENCY@ Hz
.include @HEADER@
.include @ROOT@/benches/fixture.spice
.include @PARAMETERS@
.param dvdd={2.4-vdd}

vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}
vdigital dvdd 0 {dvdd}

xiref vddb 0 irefb iref_source
viref irefb iref 0
vramp sig sine pwl(0 0 10u 0 14.5u 0.45 34.5u 0.55 44.5u -0.45 64.5u -0.55 70u 0)
vsine sine 0 sin(0 1.5 @FREQUENCY@ 75u)
xpd in 0 sig photodiode

vpd pdd 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0)
rpd pdd pd 2k
xa a5 a4 a3 a2 a1 a0 0 code_word level={dvdd} first=31 second=31
xb b5 b4 b3 b2 b1 b0 0 code_word level={dvdd} first=31 second=31

ndut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip
xload dvdd 0 out logic_load

.control
set wr_singlescale
set wr_vecnames
tran 5n @STOP@ 0 20n
wrdata @NAME@.dat v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
