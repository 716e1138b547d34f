* dnl: each ladder's levels and the trip errors from slow crossings, the idle ladder's code changed while running
* Typed out by benches/dnl_deck.py. Ladder A is read at its upper trip and ladder B at its lower
* trip, where N2 = N1 as at every real decision, at codes 63, 31, 0, 1, 2, 4, 8, 16, 32: one
* code for each bit's weight, and 31 and 63 to check that the weights add up. Each crossing runs at
* 5 nA/us within 30 nA of its ideal trip and at 100 nA/us for 100 nA either side, so that a trip
* outside its window is still crossed. Beyond that the input swings at 500 nA/us to a park, where
* the ladder just crossed, now idle, takes its next code and the input waits 2 us.
* Codes change while the circuit runs, which the product never does. The switch gates draw their
* charge from vgl and their channels from N1 and vbuf, and A1 rings for about 0.5 us after it. At tt
* that kick turned the decision with the input 1.65 uA beyond the active trip, so each park lies
* 2 uA beyond it, and beyond both trips of the idle ladder, so that a turn would be undone at
* once and show as extra edges. vgl settles within 3 us, before the next window.
.include spice/trip_top.spice
.include benches/fixture.spice
.param dvdd={2.4-vdd}

vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}
vdigital dvdd 0 {dvdd}
xiref vddb 0 irefb iref_source
viref irefb iref 0

* photodiode signal in uA
vsig sig 0 pwl(0.000u -1.130000 8.000u -1.130000 12.000u 0.870000 13.000u 0.970000 25.000u 1.030000 26.000u 1.130000
+ 28.000u 1.130000 32.000u -0.870000 33.000u -0.970000 45.000u -1.030000 46.000u -1.130000 46.740u -1.500000
+ 48.740u -1.500000 52.480u 0.370000 53.480u 0.470000 65.480u 0.530000 66.480u 0.630000 68.220u 1.500000
+ 70.220u 1.500000 73.960u -0.370000 74.960u -0.470000 86.960u -0.530000 87.960u -0.630000 90.669u -1.984375
+ 92.669u -1.984375 96.409u -0.114375 97.409u -0.014375 109.409u 0.045625 110.409u 0.145625 114.087u 1.984375
+ 116.087u 1.984375 119.827u 0.114375 120.827u 0.014375 132.827u -0.045625 133.827u -0.145625 137.473u -1.968750
+ 139.473u -1.968750 143.213u -0.098750 144.213u 0.001250 156.213u 0.061250 157.213u 0.161250 160.828u 1.968750
+ 162.828u 1.968750 166.568u 0.098750 167.568u -0.001250 179.568u -0.061250 180.568u -0.161250 184.152u -1.953125
+ 186.152u -1.953125 189.892u -0.083125 190.892u 0.016875 202.892u 0.076875 203.892u 0.176875 207.445u 1.953125
+ 209.445u 1.953125 213.185u 0.083125 214.185u -0.016875 226.185u -0.076875 227.185u -0.176875 230.675u -1.921875
+ 232.675u -1.921875 236.415u -0.051875 237.415u 0.048125 249.415u 0.108125 250.415u 0.208125 253.843u 1.921875
+ 255.843u 1.921875 259.583u 0.051875 260.583u -0.048125 272.583u -0.108125 273.583u -0.208125 276.886u -1.859375
+ 278.886u -1.859375 282.626u 0.010625 283.626u 0.110625 295.626u 0.170625 296.626u 0.270625 299.803u 1.859375
+ 301.803u 1.859375 305.543u -0.010625 306.543u -0.110625 318.543u -0.170625 319.543u -0.270625 322.471u -1.734375
+ 324.471u -1.734375 328.211u 0.135625 329.211u 0.235625 341.211u 0.295625 342.211u 0.395625 344.889u 1.734375
+ 346.889u 1.734375 350.629u -0.135625 351.629u -0.235625 363.629u -0.295625 364.629u -0.395625 366.807u -1.484375
+ 368.807u -1.484375 372.547u 0.385625 373.547u 0.485625 385.547u 0.545625 386.547u 0.645625 388.610u -0.385625
+ 389.610u -0.485625 401.610u -0.545625 402.610u -0.645625 403.610u -0.645625)
xpd in 0 sig photodiode

vpd pdd 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0)
rpd pdd pd 2k

* codes
va5 da5 0 pwl(0 {1*dvdd} 26.000u {1*dvdd} 26.002u {0*dvdd} 344.889u {0*dvdd} 344.891u {1*dvdd})
ra5 da5 a5 2k
va4 da4 0 pwl(0 {1*dvdd} 68.220u {1*dvdd} 68.222u {0*dvdd} 299.803u {0*dvdd} 299.805u {1*dvdd} 344.889u {1*dvdd} 344.891u {0*dvdd})
ra4 da4 a4 2k
va3 da3 0 pwl(0 {1*dvdd} 68.220u {1*dvdd} 68.222u {0*dvdd} 253.843u {0*dvdd} 253.845u {1*dvdd} 299.803u {1*dvdd} 299.805u {0*dvdd})
ra3 da3 a3 2k
va2 da2 0 pwl(0 {1*dvdd} 68.220u {1*dvdd} 68.222u {0*dvdd} 207.445u {0*dvdd} 207.447u {1*dvdd} 253.843u {1*dvdd} 253.845u {0*dvdd})
ra2 da2 a2 2k
va1 da1 0 pwl(0 {1*dvdd} 68.220u {1*dvdd} 68.222u {0*dvdd} 160.828u {0*dvdd} 160.830u {1*dvdd} 207.445u {1*dvdd} 207.447u {0*dvdd})
ra1 da1 a1 2k
va0 da0 0 pwl(0 {1*dvdd} 68.220u {1*dvdd} 68.222u {0*dvdd} 114.087u {0*dvdd} 114.089u {1*dvdd} 160.828u {1*dvdd} 160.830u {0*dvdd})
ra0 da0 a0 2k
vb5 db5 0 pwl(0 {1*dvdd} 46.740u {1*dvdd} 46.742u {0*dvdd} 366.807u {0*dvdd} 366.809u {1*dvdd})
rb5 db5 b5 2k
vb4 db4 0 pwl(0 {1*dvdd} 90.669u {1*dvdd} 90.671u {0*dvdd} 322.471u {0*dvdd} 322.473u {1*dvdd} 366.807u {1*dvdd} 366.809u {0*dvdd})
rb4 db4 b4 2k
vb3 db3 0 pwl(0 {1*dvdd} 90.669u {1*dvdd} 90.671u {0*dvdd} 276.886u {0*dvdd} 276.888u {1*dvdd} 322.471u {1*dvdd} 322.473u {0*dvdd})
rb3 db3 b3 2k
vb2 db2 0 pwl(0 {1*dvdd} 90.669u {1*dvdd} 90.671u {0*dvdd} 230.675u {0*dvdd} 230.677u {1*dvdd} 276.886u {1*dvdd} 276.888u {0*dvdd})
rb2 db2 b2 2k
vb1 db1 0 pwl(0 {1*dvdd} 90.669u {1*dvdd} 90.671u {0*dvdd} 184.152u {0*dvdd} 184.154u {1*dvdd} 230.675u {1*dvdd} 230.677u {0*dvdd})
rb1 db1 b1 2k
vb0 db0 0 pwl(0 {1*dvdd} 90.669u {1*dvdd} 90.671u {0*dvdd} 137.473u {0*dvdd} 137.475u {1*dvdd} 184.152u {1*dvdd} 184.154u {0*dvdd})
rb0 db0 b0 2k

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

.control
save v(sig) v(out) v(pd) v(vdd) v(dvdd) v(in) v(xdut.n2) v(xdut.vbuf) v(xdut.xsplit.vgl) v(xdut.xsplit.xsteer.busy) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
tran 20n 403.610u 0 100n
set wr_singlescale
set wr_vecnames
wrdata dnl.dat v(sig) v(out) v(pd) v(vdd) v(dvdd) v(in) v(xdut.n2) v(xdut.vbuf) v(xdut.xsplit.vgl) v(xdut.xsplit.xsteer.busy) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
