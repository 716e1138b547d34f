* core: trip_core alone, each ladder fed 1 uA through its 64 codes with sum and dump held at one potential
.include benches/fixture.spice

* Sum (in) and dump (vbuf) sit on one source near V'_BIAS, which follows vdd from 0.22 V at the
* slow corners to 0.38 V at the fast ones. vgl sits 0.5 V above it, as trip_rail holds it.
.param hold={0.3 + 0.7*(vdd - 1.2)}
.param rail={hold + 0.5}

vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}
vhold hold 0 {hold}
vsum hold in 0
vdump hold vbuf 0
vrail rail 0 {rail}
rrail rail vgl 2k

* feeds: the fixture's cascoded PMOS mirror sources ladder B's feed, and a second one drives a 1:1
* mirror of long NMOS that sinks ladder A's; each feed is read by the 0 V source in series
xfeed_b vddb 0 fb_source iref_source
vfeed_b fb_source fb 0
xfeed_a vddb 0 sink_gate iref_source
xsink_in sink_gate sink_gate 0 0 sg13_lv_nmos w=4u l=8u ng=1 m=1
xsink_out sink sink_gate 0 0 sg13_lv_nmos w=4u l=8u ng=1 m=1
vfeed_a fa sink 0

* enables on vdd through 2 kohm, ladder A active first
ven_a en_a_drive 0 {vdd}
ven_an en_an_drive 0 0
ven_b en_b_drive 0 0
ven_bn en_bn_drive 0 {vdd}
ren_a en_a_drive en_a 2k
ren_an en_an_drive en_an 2k
ren_b en_b_drive en_b 2k
ren_bn en_bn_drive en_bn 2k

* code switch gates at vgl or vss through 2 kohm, set by the sweep below
vsa5 sa5_drive 0 0
vsa4 sa4_drive 0 0
vsa3 sa3_drive 0 0
vsa2 sa2_drive 0 0
vsa1 sa1_drive 0 0
vsa0 sa0_drive 0 0
vda5 da5_drive 0 {rail}
vda4 da4_drive 0 {rail}
vda3 da3_drive 0 {rail}
vda2 da2_drive 0 {rail}
vda1 da1_drive 0 {rail}
vda0 da0_drive 0 {rail}
vsb5 sb5_drive 0 0
vsb4 sb4_drive 0 0
vsb3 sb3_drive 0 0
vsb2 sb2_drive 0 0
vsb1 sb1_drive 0 0
vsb0 sb0_drive 0 0
vdb5 db5_drive 0 {rail}
vdb4 db4_drive 0 {rail}
vdb3 db3_drive 0 {rail}
vdb2 db2_drive 0 {rail}
vdb1 db1_drive 0 {rail}
vdb0 db0_drive 0 {rail}
rsa5 sa5_drive sa5 2k
rsa4 sa4_drive sa4 2k
rsa3 sa3_drive sa3 2k
rsa2 sa2_drive sa2 2k
rsa1 sa1_drive sa1 2k
rsa0 sa0_drive sa0 2k
rda5 da5_drive da5 2k
rda4 da4_drive da4 2k
rda3 da3_drive da3 2k
rda2 da2_drive da2 2k
rda1 da1_drive da1 2k
rda0 da0_drive da0 2k
rsb5 sb5_drive sb5 2k
rsb4 sb4_drive sb4 2k
rsb3 sb3_drive sb3 2k
rsb2 sb2_drive sb2 2k
rsb1 sb1_drive sb1 2k
rsb0 sb0_drive sb0 2k
rdb5 db5_drive db5 2k
rdb4 db4_drive db4 2k
rdb3 db3_drive db3 2k
rdb2 db2_drive db2 2k
rdb1 db1_drive db1 2k
rdb0 db0_drive db0 2k

* M1 on, both ends at the hold potential, so it carries nothing
xdut vdd vgl 0 in hold vbuf fa fb en_a en_an en_b en_bn
+ sa5 sa4 sa3 sa2 sa1 sa0 da5 da4 da3 da2 da1 da0
+ sb5 sb4 sb3 sb2 sb1 sb0 db5 db4 db3 db2 db1 db0 trip_core

.control
set num_threads=1
op
let level = v(vgl)
let supply = v(vdd)

* each op opens a new plot, so the sweep keeps its vectors in const
setplot const
let level = op1.level
let supply = op1.supply

* one line a code: ladder, code, current into the sum line and feed current, both in nA
echo "ladder code sum_na feed_na" > core.dat

* ladder A sinks from the sum line
let code = 0
while code < 64
  let on = floor(code / 32) - 2 * floor(code / 64)
  let gate = on * level
  alter vsa5 dc = $&gate
  let gate = (1 - on) * level
  alter vda5 dc = $&gate
  let on = floor(code / 16) - 2 * floor(code / 32)
  let gate = on * level
  alter vsa4 dc = $&gate
  let gate = (1 - on) * level
  alter vda4 dc = $&gate
  let on = floor(code / 8) - 2 * floor(code / 16)
  let gate = on * level
  alter vsa3 dc = $&gate
  let gate = (1 - on) * level
  alter vda3 dc = $&gate
  let on = floor(code / 4) - 2 * floor(code / 8)
  let gate = on * level
  alter vsa2 dc = $&gate
  let gate = (1 - on) * level
  alter vda2 dc = $&gate
  let on = floor(code / 2) - 2 * floor(code / 4)
  let gate = on * level
  alter vsa1 dc = $&gate
  let gate = (1 - on) * level
  alter vda1 dc = $&gate
  let on = floor(code / 1) - 2 * floor(code / 2)
  let gate = on * level
  alter vsa0 dc = $&gate
  let gate = (1 - on) * level
  alter vda0 dc = $&gate
  op
  let sum = 1e9 * i(vsum)
  let feed = 1e9 * i(vfeed_a)
  echo "a $&code $&sum $&feed" >> core.dat
  let code = code + 1
end

* ladder B sources into it, ladder A's feed goes to vbuf
alter ven_a dc = 0
alter ven_an dc = $&supply
alter ven_b dc = $&supply
alter ven_bn dc = 0
let code = 0
while code < 64
  let on = floor(code / 32) - 2 * floor(code / 64)
  let gate = on * level
  alter vsb5 dc = $&gate
  let gate = (1 - on) * level
  alter vdb5 dc = $&gate
  let on = floor(code / 16) - 2 * floor(code / 32)
  let gate = on * level
  alter vsb4 dc = $&gate
  let gate = (1 - on) * level
  alter vdb4 dc = $&gate
  let on = floor(code / 8) - 2 * floor(code / 16)
  let gate = on * level
  alter vsb3 dc = $&gate
  let gate = (1 - on) * level
  alter vdb3 dc = $&gate
  let on = floor(code / 4) - 2 * floor(code / 8)
  let gate = on * level
  alter vsb2 dc = $&gate
  let gate = (1 - on) * level
  alter vdb2 dc = $&gate
  let on = floor(code / 2) - 2 * floor(code / 4)
  let gate = on * level
  alter vsb1 dc = $&gate
  let gate = (1 - on) * level
  alter vdb1 dc = $&gate
  let on = floor(code / 1) - 2 * floor(code / 2)
  let gate = on * level
  alter vsb0 dc = $&gate
  let gate = (1 - on) * level
  alter vdb0 dc = $&gate
  op
  let sum = -1e9 * i(vsum)
  let feed = 1e9 * i(vfeed_b)
  echo "b $&code $&sum $&feed" >> core.dat
  let code = code + 1
end
.endc
.end
