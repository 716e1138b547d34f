* dnl: each ladder through its 64 codes at DC, from the steps of its sum current with N1 held by A1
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
vsig sig 0 -0.25
xpd in 0 sig photodiode
vpd pdd 0 0
rpd pdd pd 2k

* code words from two swept voltages, each bit through 2 kohm
.func bit(code, weight) {floor(code / weight + 1e-3) - 2 * floor(code / (2 * weight) + 1e-3)}
vcodea codea 0 0
vcodeb codeb 0 0
ba5 da5 0 v = {dvdd} * bit(v(codea), 32)
ba4 da4 0 v = {dvdd} * bit(v(codea), 16)
ba3 da3 0 v = {dvdd} * bit(v(codea), 8)
ba2 da2 0 v = {dvdd} * bit(v(codea), 4)
ba1 da1 0 v = {dvdd} * bit(v(codea), 2)
ba0 da0 0 v = {dvdd} * bit(v(codea), 1)
bb5 db5 0 v = {dvdd} * bit(v(codeb), 32)
bb4 db4 0 v = {dvdd} * bit(v(codeb), 16)
bb3 db3 0 v = {dvdd} * bit(v(codeb), 8)
bb2 db2 0 v = {dvdd} * bit(v(codeb), 4)
bb1 db1 0 v = {dvdd} * bit(v(codeb), 2)
bb0 db0 0 v = {dvdd} * bit(v(codeb), 1)
ra5 da5 a5 2k
ra4 da4 a4 2k
ra3 da3 a3 2k
ra2 da2 a2 2k
ra1 da1 a1 2k
ra0 da0 a0 2k
rb5 db5 b5 2k
rb4 db4 b4 2k
rb3 db3 b3 2k
rb2 db2 b2 2k
rb1 db1 b1 2k
rb0 db0 b0 2k

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

* The input sits 0.25 uA inside the active ladder's state and the idle ladder's code is 0, so the
* other state cannot hold and every operating point is the one meant. The current in M1 is read
* from N2 - N1 through M1's own curve, which a sweep of the input at code 0 measures first.
.control
set wr_singlescale
set wr_vecnames

* ladder A, out low
dc vsig -1.3 -0.2 0.05
let difference = v(xdut.n2) - v(in)
wrdata dnl_cal_a.dat difference v(out)
alter vsig dc = -0.25
dc vcodea 0 63 1
let difference = v(xdut.n2) - v(in)
wrdata dnl_sweep_a.dat difference v(out)

* ladder B, out high
alter vcodea dc = 0
dc vsig 1.3 0.2 -0.05
let difference = v(xdut.n2) - v(in)
wrdata dnl_cal_b.dat difference v(out)
alter vsig dc = 0.25
dc vcodeb 0 63 1
let difference = v(xdut.n2) - v(in)
wrdata dnl_sweep_b.dat difference v(out)
.endc
.end
