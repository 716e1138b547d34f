* dnl: each ladder through its 64 codes, trip points from operating points with A1 holding N1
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
vsig sig 0 0
xpd in 0 sig photodiode
vpd pdd 0 0
rpd pdd pd 2k

* static code bits through the driver's 2 kohm
va5 da5 0 0
ra5 da5 a5 2k
va4 da4 0 0
ra4 da4 a4 2k
va3 da3 0 0
ra3 da3 a3 2k
va2 da2 0 0
ra2 da2 a2 2k
va1 da1 0 0
ra1 da1 a1 2k
va0 da0 0 0
ra0 da0 a0 2k
vb5 db5 0 0
rb5 db5 b5 2k
vb4 db4 0 0
rb4 db4 b4 2k
vb3 db3 0 0
rb3 db3 b3 2k
vb2 db2 0 0
rb2 db2 b2 2k
vb1 db1 0 0
rb1 db1 b1 2k
vb0 db0 0 0
rb0 db0 b0 2k

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load
* Ladder A is measured with out low, ladder B with out high. Each trip is found where
* N2 = N1 (M1 carries nothing) by two operating points 4 and 12 nA inside the trip.
.nodeset v(xdut.xsplit.cmp)={cmpset}
.param cmpset=0

.control
op
let level = 2.4 - v(vdd)
echo "ladder code trip out_near out_far" > dnl.dat
foreach side 0 1
  if $side = 1
    alterparam cmpset = 1.2
    reset
  end
  let code = 0
  while code < 64
    let acode = code * (1 - $side) + 31 * $side
    let bcode = code * $side + 31 * (1 - $side)
    let bit = floor(acode / 32) - 2 * floor(acode / 64)
    alter va5 dc = $&bit * $&level
    let bit = floor(acode / 16) - 2 * floor(acode / 32)
    alter va4 dc = $&bit * $&level
    let bit = floor(acode / 8) - 2 * floor(acode / 16)
    alter va3 dc = $&bit * $&level
    let bit = floor(acode / 4) - 2 * floor(acode / 8)
    alter va2 dc = $&bit * $&level
    let bit = floor(acode / 2) - 2 * floor(acode / 4)
    alter va1 dc = $&bit * $&level
    let bit = floor(acode / 1) - 2 * floor(acode / 2)
    alter va0 dc = $&bit * $&level
    let bit = floor(bcode / 32) - 2 * floor(bcode / 64)
    alter vb5 dc = $&bit * $&level
    let bit = floor(bcode / 16) - 2 * floor(bcode / 32)
    alter vb4 dc = $&bit * $&level
    let bit = floor(bcode / 8) - 2 * floor(bcode / 16)
    alter vb3 dc = $&bit * $&level
    let bit = floor(bcode / 4) - 2 * floor(bcode / 8)
    alter vb2 dc = $&bit * $&level
    let bit = floor(bcode / 2) - 2 * floor(bcode / 4)
    alter vb1 dc = $&bit * $&level
    let bit = floor(bcode / 1) - 2 * floor(bcode / 2)
    alter vb0 dc = $&bit * $&level
    let ideal = (code + 1) / 64
    let near = (ideal - 0.004) * (1 - 2 * $side)
    let far = (ideal - 0.012) * (1 - 2 * $side)
    alter vsig dc = $&near
    op
    let dnear = v(xdut.n2) - v(in)
    let outnear = v(out)
    alter vsig dc = $&far
    op
    let dfar = v(xdut.n2) - v(in)
    let outfar = v(out)
    let trip = (near - dnear * (near - far) / (dnear - dfar)) * 1e-6
    echo "$side $&code $&trip $&outnear $&outfar" >> dnl.dat
    let code = code + 1
  end
end
.endc
.end
