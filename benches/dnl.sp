* dnl: each ladder through its 64 codes, from the steps of its sum current with N1 held by A1
* Typed out by benches/dnl_deck.py. The idle ladder's code is 0 and the input sits 0.5 uA from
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
vsig sig 0 pwl(0 -0.45 8u -0.45 48u -1.55 50u -0.5 245u -0.5 245.5u 0.45 256u 0.45 296u 1.55 298u 0.5)
xpd in 0 sig photodiode
vphase phase 0 pwl(0 0 51.5u 0 51.502u 1 244u 1 244.002u 2 299.5u 2 299.502u 3)

vpd pdd 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0 244u 0 244.002u {dvdd}
+ 246u {dvdd} 246.002u 0)
rpd pdd pd 2k
va5 da5 0 pwl(0 0 148u {0*dvdd} 148.002u {1*dvdd} 245u {1*dvdd} 245.002u 0)
ra5 da5 a5 2k
va4 da4 0 pwl(0 0 100u {0*dvdd} 100.002u {1*dvdd} 148u {1*dvdd} 148.002u {0*dvdd} 196u {0*dvdd} 196.002u {1*dvdd} 245u {1*dvdd} 245.002u 0)
ra4 da4 a4 2k
va3 da3 0 pwl(0 0 76u {0*dvdd} 76.002u {1*dvdd} 100u {1*dvdd} 100.002u {0*dvdd} 124u {0*dvdd} 124.002u {1*dvdd} 148u {1*dvdd} 148.002u {0*dvdd} 172u {0*dvdd} 172.002u {1*dvdd} 196u {1*dvdd} 196.002u {0*dvdd} 220u {0*dvdd} 220.002u {1*dvdd} 245u {1*dvdd} 245.002u 0)
ra3 da3 a3 2k
va2 da2 0 pwl(0 0 64u {0*dvdd} 64.002u {1*dvdd} 76u {1*dvdd} 76.002u {0*dvdd} 88u {0*dvdd} 88.002u {1*dvdd} 100u {1*dvdd} 100.002u {0*dvdd} 112u {0*dvdd} 112.002u {1*dvdd} 124u {1*dvdd} 124.002u {0*dvdd} 136u {0*dvdd} 136.002u {1*dvdd} 148u {1*dvdd} 148.002u {0*dvdd} 160u {0*dvdd} 160.002u {1*dvdd} 172u {1*dvdd} 172.002u {0*dvdd} 184u {0*dvdd} 184.002u {1*dvdd} 196u {1*dvdd} 196.002u {0*dvdd} 208u {0*dvdd} 208.002u {1*dvdd} 220u {1*dvdd} 220.002u {0*dvdd} 232u {0*dvdd} 232.002u {1*dvdd} 245u {1*dvdd} 245.002u 0)
ra2 da2 a2 2k
va1 da1 0 pwl(0 0 58u {0*dvdd} 58.002u {1*dvdd} 64u {1*dvdd} 64.002u {0*dvdd} 70u {0*dvdd} 70.002u {1*dvdd} 76u {1*dvdd} 76.002u {0*dvdd} 82u {0*dvdd} 82.002u {1*dvdd} 88u {1*dvdd} 88.002u {0*dvdd} 94u {0*dvdd} 94.002u {1*dvdd} 100u {1*dvdd} 100.002u {0*dvdd} 106u {0*dvdd} 106.002u {1*dvdd} 112u {1*dvdd} 112.002u {0*dvdd} 118u {0*dvdd} 118.002u {1*dvdd} 124u {1*dvdd} 124.002u {0*dvdd} 130u {0*dvdd} 130.002u {1*dvdd} 136u {1*dvdd} 136.002u {0*dvdd} 142u {0*dvdd} 142.002u {1*dvdd} 148u {1*dvdd} 148.002u {0*dvdd} 154u {0*dvdd} 154.002u {1*dvdd} 160u {1*dvdd} 160.002u {0*dvdd} 166u {0*dvdd} 166.002u {1*dvdd} 172u {1*dvdd} 172.002u {0*dvdd} 178u {0*dvdd} 178.002u {1*dvdd} 184u {1*dvdd} 184.002u {0*dvdd} 190u {0*dvdd} 190.002u {1*dvdd} 196u {1*dvdd} 196.002u {0*dvdd} 202u {0*dvdd} 202.002u {1*dvdd} 208u {1*dvdd} 208.002u {0*dvdd} 214u {0*dvdd} 214.002u {1*dvdd} 220u {1*dvdd} 220.002u {0*dvdd} 226u {0*dvdd} 226.002u {1*dvdd} 232u {1*dvdd} 232.002u {0*dvdd} 238u {0*dvdd} 238.002u {1*dvdd} 245u {1*dvdd} 245.002u 0)
ra1 da1 a1 2k
va0 da0 0 pwl(0 0 55u {0*dvdd} 55.002u {1*dvdd} 58u {1*dvdd} 58.002u {0*dvdd} 61u {0*dvdd} 61.002u {1*dvdd} 64u {1*dvdd} 64.002u {0*dvdd} 67u {0*dvdd} 67.002u {1*dvdd} 70u {1*dvdd} 70.002u {0*dvdd} 73u {0*dvdd} 73.002u {1*dvdd} 76u {1*dvdd} 76.002u {0*dvdd} 79u {0*dvdd} 79.002u {1*dvdd} 82u {1*dvdd} 82.002u {0*dvdd} 85u {0*dvdd} 85.002u {1*dvdd} 88u {1*dvdd} 88.002u {0*dvdd} 91u {0*dvdd} 91.002u {1*dvdd} 94u {1*dvdd} 94.002u {0*dvdd} 97u {0*dvdd} 97.002u {1*dvdd} 100u {1*dvdd} 100.002u {0*dvdd} 103u {0*dvdd} 103.002u {1*dvdd} 106u {1*dvdd} 106.002u {0*dvdd} 109u {0*dvdd} 109.002u {1*dvdd} 112u {1*dvdd} 112.002u {0*dvdd} 115u {0*dvdd} 115.002u {1*dvdd} 118u {1*dvdd} 118.002u {0*dvdd} 121u {0*dvdd} 121.002u {1*dvdd} 124u {1*dvdd} 124.002u {0*dvdd} 127u {0*dvdd} 127.002u {1*dvdd} 130u {1*dvdd} 130.002u {0*dvdd} 133u {0*dvdd} 133.002u {1*dvdd} 136u {1*dvdd} 136.002u {0*dvdd} 139u {0*dvdd} 139.002u {1*dvdd} 142u {1*dvdd} 142.002u {0*dvdd} 145u {0*dvdd} 145.002u {1*dvdd} 148u {1*dvdd} 148.002u {0*dvdd} 151u {0*dvdd} 151.002u {1*dvdd} 154u {1*dvdd} 154.002u {0*dvdd} 157u {0*dvdd} 157.002u {1*dvdd} 160u {1*dvdd} 160.002u {0*dvdd} 163u {0*dvdd} 163.002u {1*dvdd} 166u {1*dvdd} 166.002u {0*dvdd} 169u {0*dvdd} 169.002u {1*dvdd} 172u {1*dvdd} 172.002u {0*dvdd} 175u {0*dvdd} 175.002u {1*dvdd} 178u {1*dvdd} 178.002u {0*dvdd} 181u {0*dvdd} 181.002u {1*dvdd} 184u {1*dvdd} 184.002u {0*dvdd} 187u {0*dvdd} 187.002u {1*dvdd} 190u {1*dvdd} 190.002u {0*dvdd} 193u {0*dvdd} 193.002u {1*dvdd} 196u {1*dvdd} 196.002u {0*dvdd} 199u {0*dvdd} 199.002u {1*dvdd} 202u {1*dvdd} 202.002u {0*dvdd} 205u {0*dvdd} 205.002u {1*dvdd} 208u {1*dvdd} 208.002u {0*dvdd} 211u {0*dvdd} 211.002u {1*dvdd} 214u {1*dvdd} 214.002u {0*dvdd} 217u {0*dvdd} 217.002u {1*dvdd} 220u {1*dvdd} 220.002u {0*dvdd} 223u {0*dvdd} 223.002u {1*dvdd} 226u {1*dvdd} 226.002u {0*dvdd} 229u {0*dvdd} 229.002u {1*dvdd} 232u {1*dvdd} 232.002u {0*dvdd} 235u {0*dvdd} 235.002u {1*dvdd} 238u {1*dvdd} 238.002u {0*dvdd} 241u {0*dvdd} 241.002u {1*dvdd} 245u {1*dvdd} 245.002u 0)
ra0 da0 a0 2k
vb5 db5 0 pwl(0 0 396u {0*dvdd} 396.002u {1*dvdd})
rb5 db5 b5 2k
vb4 db4 0 pwl(0 0 348u {0*dvdd} 348.002u {1*dvdd} 396u {1*dvdd} 396.002u {0*dvdd} 444u {0*dvdd} 444.002u {1*dvdd})
rb4 db4 b4 2k
vb3 db3 0 pwl(0 0 324u {0*dvdd} 324.002u {1*dvdd} 348u {1*dvdd} 348.002u {0*dvdd} 372u {0*dvdd} 372.002u {1*dvdd} 396u {1*dvdd} 396.002u {0*dvdd} 420u {0*dvdd} 420.002u {1*dvdd} 444u {1*dvdd} 444.002u {0*dvdd} 468u {0*dvdd} 468.002u {1*dvdd})
rb3 db3 b3 2k
vb2 db2 0 pwl(0 0 312u {0*dvdd} 312.002u {1*dvdd} 324u {1*dvdd} 324.002u {0*dvdd} 336u {0*dvdd} 336.002u {1*dvdd} 348u {1*dvdd} 348.002u {0*dvdd} 360u {0*dvdd} 360.002u {1*dvdd} 372u {1*dvdd} 372.002u {0*dvdd} 384u {0*dvdd} 384.002u {1*dvdd} 396u {1*dvdd} 396.002u {0*dvdd} 408u {0*dvdd} 408.002u {1*dvdd} 420u {1*dvdd} 420.002u {0*dvdd} 432u {0*dvdd} 432.002u {1*dvdd} 444u {1*dvdd} 444.002u {0*dvdd} 456u {0*dvdd} 456.002u {1*dvdd} 468u {1*dvdd} 468.002u {0*dvdd} 480u {0*dvdd} 480.002u {1*dvdd})
rb2 db2 b2 2k
vb1 db1 0 pwl(0 0 306u {0*dvdd} 306.002u {1*dvdd} 312u {1*dvdd} 312.002u {0*dvdd} 318u {0*dvdd} 318.002u {1*dvdd} 324u {1*dvdd} 324.002u {0*dvdd} 330u {0*dvdd} 330.002u {1*dvdd} 336u {1*dvdd} 336.002u {0*dvdd} 342u {0*dvdd} 342.002u {1*dvdd} 348u {1*dvdd} 348.002u {0*dvdd} 354u {0*dvdd} 354.002u {1*dvdd} 360u {1*dvdd} 360.002u {0*dvdd} 366u {0*dvdd} 366.002u {1*dvdd} 372u {1*dvdd} 372.002u {0*dvdd} 378u {0*dvdd} 378.002u {1*dvdd} 384u {1*dvdd} 384.002u {0*dvdd} 390u {0*dvdd} 390.002u {1*dvdd} 396u {1*dvdd} 396.002u {0*dvdd} 402u {0*dvdd} 402.002u {1*dvdd} 408u {1*dvdd} 408.002u {0*dvdd} 414u {0*dvdd} 414.002u {1*dvdd} 420u {1*dvdd} 420.002u {0*dvdd} 426u {0*dvdd} 426.002u {1*dvdd} 432u {1*dvdd} 432.002u {0*dvdd} 438u {0*dvdd} 438.002u {1*dvdd} 444u {1*dvdd} 444.002u {0*dvdd} 450u {0*dvdd} 450.002u {1*dvdd} 456u {1*dvdd} 456.002u {0*dvdd} 462u {0*dvdd} 462.002u {1*dvdd} 468u {1*dvdd} 468.002u {0*dvdd} 474u {0*dvdd} 474.002u {1*dvdd} 480u {1*dvdd} 480.002u {0*dvdd} 486u {0*dvdd} 486.002u {1*dvdd})
rb1 db1 b1 2k
vb0 db0 0 pwl(0 0 303u {0*dvdd} 303.002u {1*dvdd} 306u {1*dvdd} 306.002u {0*dvdd} 309u {0*dvdd} 309.002u {1*dvdd} 312u {1*dvdd} 312.002u {0*dvdd} 315u {0*dvdd} 315.002u {1*dvdd} 318u {1*dvdd} 318.002u {0*dvdd} 321u {0*dvdd} 321.002u {1*dvdd} 324u {1*dvdd} 324.002u {0*dvdd} 327u {0*dvdd} 327.002u {1*dvdd} 330u {1*dvdd} 330.002u {0*dvdd} 333u {0*dvdd} 333.002u {1*dvdd} 336u {1*dvdd} 336.002u {0*dvdd} 339u {0*dvdd} 339.002u {1*dvdd} 342u {1*dvdd} 342.002u {0*dvdd} 345u {0*dvdd} 345.002u {1*dvdd} 348u {1*dvdd} 348.002u {0*dvdd} 351u {0*dvdd} 351.002u {1*dvdd} 354u {1*dvdd} 354.002u {0*dvdd} 357u {0*dvdd} 357.002u {1*dvdd} 360u {1*dvdd} 360.002u {0*dvdd} 363u {0*dvdd} 363.002u {1*dvdd} 366u {1*dvdd} 366.002u {0*dvdd} 369u {0*dvdd} 369.002u {1*dvdd} 372u {1*dvdd} 372.002u {0*dvdd} 375u {0*dvdd} 375.002u {1*dvdd} 378u {1*dvdd} 378.002u {0*dvdd} 381u {0*dvdd} 381.002u {1*dvdd} 384u {1*dvdd} 384.002u {0*dvdd} 387u {0*dvdd} 387.002u {1*dvdd} 390u {1*dvdd} 390.002u {0*dvdd} 393u {0*dvdd} 393.002u {1*dvdd} 396u {1*dvdd} 396.002u {0*dvdd} 399u {0*dvdd} 399.002u {1*dvdd} 402u {1*dvdd} 402.002u {0*dvdd} 405u {0*dvdd} 405.002u {1*dvdd} 408u {1*dvdd} 408.002u {0*dvdd} 411u {0*dvdd} 411.002u {1*dvdd} 414u {1*dvdd} 414.002u {0*dvdd} 417u {0*dvdd} 417.002u {1*dvdd} 420u {1*dvdd} 420.002u {0*dvdd} 423u {0*dvdd} 423.002u {1*dvdd} 426u {1*dvdd} 426.002u {0*dvdd} 429u {0*dvdd} 429.002u {1*dvdd} 432u {1*dvdd} 432.002u {0*dvdd} 435u {0*dvdd} 435.002u {1*dvdd} 438u {1*dvdd} 438.002u {0*dvdd} 441u {0*dvdd} 441.002u {1*dvdd} 444u {1*dvdd} 444.002u {0*dvdd} 447u {0*dvdd} 447.002u {1*dvdd} 450u {1*dvdd} 450.002u {0*dvdd} 453u {0*dvdd} 453.002u {1*dvdd} 456u {1*dvdd} 456.002u {0*dvdd} 459u {0*dvdd} 459.002u {1*dvdd} 462u {1*dvdd} 462.002u {0*dvdd} 465u {0*dvdd} 465.002u {1*dvdd} 468u {1*dvdd} 468.002u {0*dvdd} 471u {0*dvdd} 471.002u {1*dvdd} 474u {1*dvdd} 474.002u {0*dvdd} 477u {0*dvdd} 477.002u {1*dvdd} 480u {1*dvdd} 480.002u {0*dvdd} 483u {0*dvdd} 483.002u {1*dvdd} 486u {1*dvdd} 486.002u {0*dvdd} 489u {0*dvdd} 489.002u {1*dvdd})
rb0 db0 b0 2k

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

.control
save v(sig) v(out) v(pd) v(vdd) v(dvdd) v(phase) v(in) v(xdut.n2) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
tran 20n 492u 0 100n
set wr_singlescale
set wr_vecnames
wrdata dnl.dat v(sig) v(out) v(pd) v(vdd) v(dvdd) v(phase) v(in) v(xdut.n2) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
