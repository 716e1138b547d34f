* dnl: each ladder through its 64 codes, from the steps of its sum current with N1 held by A1
* Typed out by benches/dnl_deck.py. The input sits 0.1 uA inside the active ladder's state, so
* nothing flips while the codes step, and the current in M1 is read from N2 - N1 through M1's own
* curve, which a slow ramp of the input at code 0 measures first in the same run. Ladder B is
* selected by the first decision after a short power-down pulse, under which code a changes.
.include spice/trip_top.spice
.include benches/fixture.spice
.param dvdd={2.4-vdd}

vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}
vdigital dvdd 0 {dvdd}
xiref vddb 0 irefb iref_source
viref irefb iref 0

* photodiode signal in uA; phase 0 calibrates A, 1 steps A, 2 calibrates B, 3 steps B
vsig sig 0 pwl(0 -0.05 8u -0.05 48u -1.15 50u -0.1 181u -0.1 181.5u 0.7 189u 0.7 191u 0.05 192u 0.05 232u 1.15 234u 0.1)
xpd in 0 sig photodiode
vphase phase 0 pwl(0 0 51.5u 0 51.502u 1 180u 1 180.002u 2 235.5u 2 235.502u 3)

vpd pdd 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0 180u 0 180.002u {dvdd}
+ 182u {dvdd} 182.002u 0)
rpd pdd pd 2k
va5 da5 0 pwl(0 0 116u {0*dvdd} 116.002u {1*dvdd} 181u {1*dvdd} 181.002u {0*dvdd})
ra5 da5 a5 2k
va4 da4 0 pwl(0 0 84u {0*dvdd} 84.002u {1*dvdd} 116u {1*dvdd} 116.002u {0*dvdd} 148u {0*dvdd} 148.002u {1*dvdd} 181u {1*dvdd} 181.002u {1*dvdd})
ra4 da4 a4 2k
va3 da3 0 pwl(0 0 68u {0*dvdd} 68.002u {1*dvdd} 84u {1*dvdd} 84.002u {0*dvdd} 100u {0*dvdd} 100.002u {1*dvdd} 116u {1*dvdd} 116.002u {0*dvdd} 132u {0*dvdd} 132.002u {1*dvdd} 148u {1*dvdd} 148.002u {0*dvdd} 164u {0*dvdd} 164.002u {1*dvdd} 181u {1*dvdd} 181.002u {1*dvdd})
ra3 da3 a3 2k
va2 da2 0 pwl(0 0 60u {0*dvdd} 60.002u {1*dvdd} 68u {1*dvdd} 68.002u {0*dvdd} 76u {0*dvdd} 76.002u {1*dvdd} 84u {1*dvdd} 84.002u {0*dvdd} 92u {0*dvdd} 92.002u {1*dvdd} 100u {1*dvdd} 100.002u {0*dvdd} 108u {0*dvdd} 108.002u {1*dvdd} 116u {1*dvdd} 116.002u {0*dvdd} 124u {0*dvdd} 124.002u {1*dvdd} 132u {1*dvdd} 132.002u {0*dvdd} 140u {0*dvdd} 140.002u {1*dvdd} 148u {1*dvdd} 148.002u {0*dvdd} 156u {0*dvdd} 156.002u {1*dvdd} 164u {1*dvdd} 164.002u {0*dvdd} 172u {0*dvdd} 172.002u {1*dvdd} 181u {1*dvdd} 181.002u {1*dvdd})
ra2 da2 a2 2k
va1 da1 0 pwl(0 0 56u {0*dvdd} 56.002u {1*dvdd} 60u {1*dvdd} 60.002u {0*dvdd} 64u {0*dvdd} 64.002u {1*dvdd} 68u {1*dvdd} 68.002u {0*dvdd} 72u {0*dvdd} 72.002u {1*dvdd} 76u {1*dvdd} 76.002u {0*dvdd} 80u {0*dvdd} 80.002u {1*dvdd} 84u {1*dvdd} 84.002u {0*dvdd} 88u {0*dvdd} 88.002u {1*dvdd} 92u {1*dvdd} 92.002u {0*dvdd} 96u {0*dvdd} 96.002u {1*dvdd} 100u {1*dvdd} 100.002u {0*dvdd} 104u {0*dvdd} 104.002u {1*dvdd} 108u {1*dvdd} 108.002u {0*dvdd} 112u {0*dvdd} 112.002u {1*dvdd} 116u {1*dvdd} 116.002u {0*dvdd} 120u {0*dvdd} 120.002u {1*dvdd} 124u {1*dvdd} 124.002u {0*dvdd} 128u {0*dvdd} 128.002u {1*dvdd} 132u {1*dvdd} 132.002u {0*dvdd} 136u {0*dvdd} 136.002u {1*dvdd} 140u {1*dvdd} 140.002u {0*dvdd} 144u {0*dvdd} 144.002u {1*dvdd} 148u {1*dvdd} 148.002u {0*dvdd} 152u {0*dvdd} 152.002u {1*dvdd} 156u {1*dvdd} 156.002u {0*dvdd} 160u {0*dvdd} 160.002u {1*dvdd} 164u {1*dvdd} 164.002u {0*dvdd} 168u {0*dvdd} 168.002u {1*dvdd} 172u {1*dvdd} 172.002u {0*dvdd} 176u {0*dvdd} 176.002u {1*dvdd} 181u {1*dvdd} 181.002u {1*dvdd})
ra1 da1 a1 2k
va0 da0 0 pwl(0 0 54u {0*dvdd} 54.002u {1*dvdd} 56u {1*dvdd} 56.002u {0*dvdd} 58u {0*dvdd} 58.002u {1*dvdd} 60u {1*dvdd} 60.002u {0*dvdd} 62u {0*dvdd} 62.002u {1*dvdd} 64u {1*dvdd} 64.002u {0*dvdd} 66u {0*dvdd} 66.002u {1*dvdd} 68u {1*dvdd} 68.002u {0*dvdd} 70u {0*dvdd} 70.002u {1*dvdd} 72u {1*dvdd} 72.002u {0*dvdd} 74u {0*dvdd} 74.002u {1*dvdd} 76u {1*dvdd} 76.002u {0*dvdd} 78u {0*dvdd} 78.002u {1*dvdd} 80u {1*dvdd} 80.002u {0*dvdd} 82u {0*dvdd} 82.002u {1*dvdd} 84u {1*dvdd} 84.002u {0*dvdd} 86u {0*dvdd} 86.002u {1*dvdd} 88u {1*dvdd} 88.002u {0*dvdd} 90u {0*dvdd} 90.002u {1*dvdd} 92u {1*dvdd} 92.002u {0*dvdd} 94u {0*dvdd} 94.002u {1*dvdd} 96u {1*dvdd} 96.002u {0*dvdd} 98u {0*dvdd} 98.002u {1*dvdd} 100u {1*dvdd} 100.002u {0*dvdd} 102u {0*dvdd} 102.002u {1*dvdd} 104u {1*dvdd} 104.002u {0*dvdd} 106u {0*dvdd} 106.002u {1*dvdd} 108u {1*dvdd} 108.002u {0*dvdd} 110u {0*dvdd} 110.002u {1*dvdd} 112u {1*dvdd} 112.002u {0*dvdd} 114u {0*dvdd} 114.002u {1*dvdd} 116u {1*dvdd} 116.002u {0*dvdd} 118u {0*dvdd} 118.002u {1*dvdd} 120u {1*dvdd} 120.002u {0*dvdd} 122u {0*dvdd} 122.002u {1*dvdd} 124u {1*dvdd} 124.002u {0*dvdd} 126u {0*dvdd} 126.002u {1*dvdd} 128u {1*dvdd} 128.002u {0*dvdd} 130u {0*dvdd} 130.002u {1*dvdd} 132u {1*dvdd} 132.002u {0*dvdd} 134u {0*dvdd} 134.002u {1*dvdd} 136u {1*dvdd} 136.002u {0*dvdd} 138u {0*dvdd} 138.002u {1*dvdd} 140u {1*dvdd} 140.002u {0*dvdd} 142u {0*dvdd} 142.002u {1*dvdd} 144u {1*dvdd} 144.002u {0*dvdd} 146u {0*dvdd} 146.002u {1*dvdd} 148u {1*dvdd} 148.002u {0*dvdd} 150u {0*dvdd} 150.002u {1*dvdd} 152u {1*dvdd} 152.002u {0*dvdd} 154u {0*dvdd} 154.002u {1*dvdd} 156u {1*dvdd} 156.002u {0*dvdd} 158u {0*dvdd} 158.002u {1*dvdd} 160u {1*dvdd} 160.002u {0*dvdd} 162u {0*dvdd} 162.002u {1*dvdd} 164u {1*dvdd} 164.002u {0*dvdd} 166u {0*dvdd} 166.002u {1*dvdd} 168u {1*dvdd} 168.002u {0*dvdd} 170u {0*dvdd} 170.002u {1*dvdd} 172u {1*dvdd} 172.002u {0*dvdd} 174u {0*dvdd} 174.002u {1*dvdd} 176u {1*dvdd} 176.002u {0*dvdd} 178u {0*dvdd} 178.002u {1*dvdd} 181u {1*dvdd} 181.002u {1*dvdd})
ra0 da0 a0 2k
vb5 db5 0 pwl(0 0 300u {0*dvdd} 300.002u {1*dvdd})
rb5 db5 b5 2k
vb4 db4 0 pwl(0 0 268u {0*dvdd} 268.002u {1*dvdd} 300u {1*dvdd} 300.002u {0*dvdd} 332u {0*dvdd} 332.002u {1*dvdd})
rb4 db4 b4 2k
vb3 db3 0 pwl(0 0 252u {0*dvdd} 252.002u {1*dvdd} 268u {1*dvdd} 268.002u {0*dvdd} 284u {0*dvdd} 284.002u {1*dvdd} 300u {1*dvdd} 300.002u {0*dvdd} 316u {0*dvdd} 316.002u {1*dvdd} 332u {1*dvdd} 332.002u {0*dvdd} 348u {0*dvdd} 348.002u {1*dvdd})
rb3 db3 b3 2k
vb2 db2 0 pwl(0 0 244u {0*dvdd} 244.002u {1*dvdd} 252u {1*dvdd} 252.002u {0*dvdd} 260u {0*dvdd} 260.002u {1*dvdd} 268u {1*dvdd} 268.002u {0*dvdd} 276u {0*dvdd} 276.002u {1*dvdd} 284u {1*dvdd} 284.002u {0*dvdd} 292u {0*dvdd} 292.002u {1*dvdd} 300u {1*dvdd} 300.002u {0*dvdd} 308u {0*dvdd} 308.002u {1*dvdd} 316u {1*dvdd} 316.002u {0*dvdd} 324u {0*dvdd} 324.002u {1*dvdd} 332u {1*dvdd} 332.002u {0*dvdd} 340u {0*dvdd} 340.002u {1*dvdd} 348u {1*dvdd} 348.002u {0*dvdd} 356u {0*dvdd} 356.002u {1*dvdd})
rb2 db2 b2 2k
vb1 db1 0 pwl(0 0 240u {0*dvdd} 240.002u {1*dvdd} 244u {1*dvdd} 244.002u {0*dvdd} 248u {0*dvdd} 248.002u {1*dvdd} 252u {1*dvdd} 252.002u {0*dvdd} 256u {0*dvdd} 256.002u {1*dvdd} 260u {1*dvdd} 260.002u {0*dvdd} 264u {0*dvdd} 264.002u {1*dvdd} 268u {1*dvdd} 268.002u {0*dvdd} 272u {0*dvdd} 272.002u {1*dvdd} 276u {1*dvdd} 276.002u {0*dvdd} 280u {0*dvdd} 280.002u {1*dvdd} 284u {1*dvdd} 284.002u {0*dvdd} 288u {0*dvdd} 288.002u {1*dvdd} 292u {1*dvdd} 292.002u {0*dvdd} 296u {0*dvdd} 296.002u {1*dvdd} 300u {1*dvdd} 300.002u {0*dvdd} 304u {0*dvdd} 304.002u {1*dvdd} 308u {1*dvdd} 308.002u {0*dvdd} 312u {0*dvdd} 312.002u {1*dvdd} 316u {1*dvdd} 316.002u {0*dvdd} 320u {0*dvdd} 320.002u {1*dvdd} 324u {1*dvdd} 324.002u {0*dvdd} 328u {0*dvdd} 328.002u {1*dvdd} 332u {1*dvdd} 332.002u {0*dvdd} 336u {0*dvdd} 336.002u {1*dvdd} 340u {1*dvdd} 340.002u {0*dvdd} 344u {0*dvdd} 344.002u {1*dvdd} 348u {1*dvdd} 348.002u {0*dvdd} 352u {0*dvdd} 352.002u {1*dvdd} 356u {1*dvdd} 356.002u {0*dvdd} 360u {0*dvdd} 360.002u {1*dvdd})
rb1 db1 b1 2k
vb0 db0 0 pwl(0 0 238u {0*dvdd} 238.002u {1*dvdd} 240u {1*dvdd} 240.002u {0*dvdd} 242u {0*dvdd} 242.002u {1*dvdd} 244u {1*dvdd} 244.002u {0*dvdd} 246u {0*dvdd} 246.002u {1*dvdd} 248u {1*dvdd} 248.002u {0*dvdd} 250u {0*dvdd} 250.002u {1*dvdd} 252u {1*dvdd} 252.002u {0*dvdd} 254u {0*dvdd} 254.002u {1*dvdd} 256u {1*dvdd} 256.002u {0*dvdd} 258u {0*dvdd} 258.002u {1*dvdd} 260u {1*dvdd} 260.002u {0*dvdd} 262u {0*dvdd} 262.002u {1*dvdd} 264u {1*dvdd} 264.002u {0*dvdd} 266u {0*dvdd} 266.002u {1*dvdd} 268u {1*dvdd} 268.002u {0*dvdd} 270u {0*dvdd} 270.002u {1*dvdd} 272u {1*dvdd} 272.002u {0*dvdd} 274u {0*dvdd} 274.002u {1*dvdd} 276u {1*dvdd} 276.002u {0*dvdd} 278u {0*dvdd} 278.002u {1*dvdd} 280u {1*dvdd} 280.002u {0*dvdd} 282u {0*dvdd} 282.002u {1*dvdd} 284u {1*dvdd} 284.002u {0*dvdd} 286u {0*dvdd} 286.002u {1*dvdd} 288u {1*dvdd} 288.002u {0*dvdd} 290u {0*dvdd} 290.002u {1*dvdd} 292u {1*dvdd} 292.002u {0*dvdd} 294u {0*dvdd} 294.002u {1*dvdd} 296u {1*dvdd} 296.002u {0*dvdd} 298u {0*dvdd} 298.002u {1*dvdd} 300u {1*dvdd} 300.002u {0*dvdd} 302u {0*dvdd} 302.002u {1*dvdd} 304u {1*dvdd} 304.002u {0*dvdd} 306u {0*dvdd} 306.002u {1*dvdd} 308u {1*dvdd} 308.002u {0*dvdd} 310u {0*dvdd} 310.002u {1*dvdd} 312u {1*dvdd} 312.002u {0*dvdd} 314u {0*dvdd} 314.002u {1*dvdd} 316u {1*dvdd} 316.002u {0*dvdd} 318u {0*dvdd} 318.002u {1*dvdd} 320u {1*dvdd} 320.002u {0*dvdd} 322u {0*dvdd} 322.002u {1*dvdd} 324u {1*dvdd} 324.002u {0*dvdd} 326u {0*dvdd} 326.002u {1*dvdd} 328u {1*dvdd} 328.002u {0*dvdd} 330u {0*dvdd} 330.002u {1*dvdd} 332u {1*dvdd} 332.002u {0*dvdd} 334u {0*dvdd} 334.002u {1*dvdd} 336u {1*dvdd} 336.002u {0*dvdd} 338u {0*dvdd} 338.002u {1*dvdd} 340u {1*dvdd} 340.002u {0*dvdd} 342u {0*dvdd} 342.002u {1*dvdd} 344u {1*dvdd} 344.002u {0*dvdd} 346u {0*dvdd} 346.002u {1*dvdd} 348u {1*dvdd} 348.002u {0*dvdd} 350u {0*dvdd} 350.002u {1*dvdd} 352u {1*dvdd} 352.002u {0*dvdd} 354u {0*dvdd} 354.002u {1*dvdd} 356u {1*dvdd} 356.002u {0*dvdd} 358u {0*dvdd} 358.002u {1*dvdd} 360u {1*dvdd} 360.002u {0*dvdd} 362u {0*dvdd} 362.002u {1*dvdd})
rb0 db0 b0 2k

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

.control
save v(sig) v(out) v(pd) v(vdd) v(dvdd) v(phase) v(in) v(xdut.n2) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
tran 20n 364u 0 100n
set wr_singlescale
set wr_vecnames
wrdata dnl.dat v(sig) v(out) v(pd) v(vdd) v(dvdd) v(phase) v(in) v(xdut.n2) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
