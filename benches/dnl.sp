* dnl: each ladder's 64 levels from its bit weights, read as steps of its sum current with N1 held by A1
* Typed out by benches/dnl_deck.py. Each ladder steps through codes 0, 1, 2, 4, 8, 16, 32, 31, 63:
* one code for each bit's weight, and 31 and 63 to check that the weights add up, as they must when
* the sum and dump lines sit near one potential. The idle ladder's code is 0 and the input sits 0.5 uA from
* zero, beyond both of its trips, so only the active ladder's state can hold. Codes step while the
* circuit runs, which the product never does: a step draws a switch gate's charge from vgl and can
* turn the decision for a moment, but the circuit returns to that state within the step. The current
* in M1 is read from N2 - N1 at the end of each step through M1's own curve, which a slow ramp of the
* input at code 0 measures first in the same run. Code a returns to 0 under a power-down pulse.
.include spice/trip_top.spice
.include benches/fixture.spice
.param dvdd={2.4-vdd}

vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}
vdigital dvdd 0 {dvdd}
xiref vddb 0 irefb iref_source
viref irefb iref 0

* photodiode signal in uA; phase 0 calibrates A, 1 steps A, 2 calibrates B, 3 steps B
vsig sig 0 pwl(0 -0.45 8u -0.45 48u -1.55 50u -0.5 80u -0.5 80.5u 0.45 91u 0.45 131u 1.55 133u 0.5)
xpd in 0 sig photodiode
vphase phase 0 pwl(0 0 51.5u 0 51.502u 1 79u 1 79.002u 2 134.5u 2 134.502u 3)

vpd pdd 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0 79u 0 79.002u {dvdd}
+ 81u {dvdd} 81.002u 0)
rpd pdd pd 2k
va5 da5 0 pwl(0 0 70u {0*dvdd} 70.002u {1*dvdd} 73u {1*dvdd} 73.002u {0*dvdd} 76u {0*dvdd} 76.002u {1*dvdd} 80u {1*dvdd} 80.002u 0)
ra5 da5 a5 2k
va4 da4 0 pwl(0 0 67u {0*dvdd} 67.002u {1*dvdd} 70u {1*dvdd} 70.002u {0*dvdd} 73u {0*dvdd} 73.002u {1*dvdd} 80u {1*dvdd} 80.002u 0)
ra4 da4 a4 2k
va3 da3 0 pwl(0 0 64u {0*dvdd} 64.002u {1*dvdd} 67u {1*dvdd} 67.002u {0*dvdd} 73u {0*dvdd} 73.002u {1*dvdd} 80u {1*dvdd} 80.002u 0)
ra3 da3 a3 2k
va2 da2 0 pwl(0 0 61u {0*dvdd} 61.002u {1*dvdd} 64u {1*dvdd} 64.002u {0*dvdd} 73u {0*dvdd} 73.002u {1*dvdd} 80u {1*dvdd} 80.002u 0)
ra2 da2 a2 2k
va1 da1 0 pwl(0 0 58u {0*dvdd} 58.002u {1*dvdd} 61u {1*dvdd} 61.002u {0*dvdd} 73u {0*dvdd} 73.002u {1*dvdd} 80u {1*dvdd} 80.002u 0)
ra1 da1 a1 2k
va0 da0 0 pwl(0 0 55u {0*dvdd} 55.002u {1*dvdd} 58u {1*dvdd} 58.002u {0*dvdd} 73u {0*dvdd} 73.002u {1*dvdd} 80u {1*dvdd} 80.002u 0)
ra0 da0 a0 2k
vb5 db5 0 pwl(0 0 153u {0*dvdd} 153.002u {1*dvdd} 156u {1*dvdd} 156.002u {0*dvdd} 159u {0*dvdd} 159.002u {1*dvdd})
rb5 db5 b5 2k
vb4 db4 0 pwl(0 0 150u {0*dvdd} 150.002u {1*dvdd} 153u {1*dvdd} 153.002u {0*dvdd} 156u {0*dvdd} 156.002u {1*dvdd})
rb4 db4 b4 2k
vb3 db3 0 pwl(0 0 147u {0*dvdd} 147.002u {1*dvdd} 150u {1*dvdd} 150.002u {0*dvdd} 156u {0*dvdd} 156.002u {1*dvdd})
rb3 db3 b3 2k
vb2 db2 0 pwl(0 0 144u {0*dvdd} 144.002u {1*dvdd} 147u {1*dvdd} 147.002u {0*dvdd} 156u {0*dvdd} 156.002u {1*dvdd})
rb2 db2 b2 2k
vb1 db1 0 pwl(0 0 141u {0*dvdd} 141.002u {1*dvdd} 144u {1*dvdd} 144.002u {0*dvdd} 156u {0*dvdd} 156.002u {1*dvdd})
rb1 db1 b1 2k
vb0 db0 0 pwl(0 0 138u {0*dvdd} 138.002u {1*dvdd} 141u {1*dvdd} 141.002u {0*dvdd} 156u {0*dvdd} 156.002u {1*dvdd})
rb0 db0 b0 2k

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

.control
save v(sig) v(out) v(pd) v(vdd) v(dvdd) v(phase) v(in) v(xdut.n2) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
tran 20n 162u 0 100n
set wr_singlescale
set wr_vecnames
wrdata dnl.dat v(sig) v(out) v(pd) v(vdd) v(dvdd) v(phase) v(in) v(xdut.n2) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
