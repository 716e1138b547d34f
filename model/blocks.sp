* model bench: operating point, ladders, M1 and A1 from their blocks
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.spice

vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}
xiref vddb 0 irefb iref_source
viref irefb iref 0

* power-down released
vpdi pdi 0 0
vpdb pdb 0 {vdd}

* bias, V_BIAS, buffer and gate rail, wired as in trip_top
xbias vdd 0 iref pdi pdb ia ib nbuf na1 na2 ihold vbias vgl ioff rcas rcas ccas ccas trip_bias
xvbias vdd 0 pdb vbias trip_vbias
xbuf vdd 0 pdb nbuf vbias vbuf vbuf trip_buf
xrail vbuf 0 pdi vgl trip_rail
vihold ihold 0 0
vioff ioff 0 0
xa2 vdd 0 pdb na2 vbuf vbuf cmp trip_a2

* A1 open for AC through 1 Gohm and 1 F, C_f from its output to the held inverting input
vac a1inp vbuf dc 0 ac 1
xa1 vdd 0 pdi pdb na1 a1inp a1inn a1out a1fb trip_a1
vfb a1fb a1out 0
rloop a1out a1inn 1g
cloop a1inn 0 1
cw_n2 a1out 0 40f

* N1 held where A1 holds its inverting input, N2 on N1 through an ammeter
xcore pdb vgl 0 n1 n2 vbuf ia ib en_a en_an en_b en_bn
+ sa5 sa4 sa3 sa2 sa1 sa0 da5 da4 da3 da2 da1 da0
+ sb5 sb4 sb3 sb2 sb1 sb0 db5 db4 db3 db2 db1 db0 trip_core
xleak pdb n1 0 trip_leak
en1 n1 0 a1inn 0 1
vm1 n2 n1 0

* feed steering: ladder A active, B's feed to vbuf
vena en_a 0 {vdd}
venan en_an 0 0
venb en_b 0 0
venbn en_bn 0 {vdd}

* code switches on vgl, as trip_steer drives them
vcodea codea 0 @IDLE@
vcodeb codeb 0 @IDLE@
bsa5 sa5 0 v = v(vgl) * (floor((v(codea) + 0.5) / 32) - 2 * floor((v(codea) + 0.5) / 64))
bsa4 sa4 0 v = v(vgl) * (floor((v(codea) + 0.5) / 16) - 2 * floor((v(codea) + 0.5) / 32))
bsa3 sa3 0 v = v(vgl) * (floor((v(codea) + 0.5) / 8) - 2 * floor((v(codea) + 0.5) / 16))
bsa2 sa2 0 v = v(vgl) * (floor((v(codea) + 0.5) / 4) - 2 * floor((v(codea) + 0.5) / 8))
bsa1 sa1 0 v = v(vgl) * (floor((v(codea) + 0.5) / 2) - 2 * floor((v(codea) + 0.5) / 4))
bsa0 sa0 0 v = v(vgl) * (floor((v(codea) + 0.5) / 1) - 2 * floor((v(codea) + 0.5) / 2))
bda5 da5 0 v = v(vgl) * (1 - (floor((v(codea) + 0.5) / 32) - 2 * floor((v(codea) + 0.5) / 64)))
bda4 da4 0 v = v(vgl) * (1 - (floor((v(codea) + 0.5) / 16) - 2 * floor((v(codea) + 0.5) / 32)))
bda3 da3 0 v = v(vgl) * (1 - (floor((v(codea) + 0.5) / 8) - 2 * floor((v(codea) + 0.5) / 16)))
bda2 da2 0 v = v(vgl) * (1 - (floor((v(codea) + 0.5) / 4) - 2 * floor((v(codea) + 0.5) / 8)))
bda1 da1 0 v = v(vgl) * (1 - (floor((v(codea) + 0.5) / 2) - 2 * floor((v(codea) + 0.5) / 4)))
bda0 da0 0 v = v(vgl) * (1 - (floor((v(codea) + 0.5) / 1) - 2 * floor((v(codea) + 0.5) / 2)))
bsb5 sb5 0 v = v(vgl) * (floor((v(codeb) + 0.5) / 32) - 2 * floor((v(codeb) + 0.5) / 64))
bsb4 sb4 0 v = v(vgl) * (floor((v(codeb) + 0.5) / 16) - 2 * floor((v(codeb) + 0.5) / 32))
bsb3 sb3 0 v = v(vgl) * (floor((v(codeb) + 0.5) / 8) - 2 * floor((v(codeb) + 0.5) / 16))
bsb2 sb2 0 v = v(vgl) * (floor((v(codeb) + 0.5) / 4) - 2 * floor((v(codeb) + 0.5) / 8))
bsb1 sb1 0 v = v(vgl) * (floor((v(codeb) + 0.5) / 2) - 2 * floor((v(codeb) + 0.5) / 4))
bsb0 sb0 0 v = v(vgl) * (floor((v(codeb) + 0.5) / 1) - 2 * floor((v(codeb) + 0.5) / 2))
bdb5 db5 0 v = v(vgl) * (1 - (floor((v(codeb) + 0.5) / 32) - 2 * floor((v(codeb) + 0.5) / 64)))
bdb4 db4 0 v = v(vgl) * (1 - (floor((v(codeb) + 0.5) / 16) - 2 * floor((v(codeb) + 0.5) / 32)))
bdb3 db3 0 v = v(vgl) * (1 - (floor((v(codeb) + 0.5) / 8) - 2 * floor((v(codeb) + 0.5) / 16)))
bdb2 db2 0 v = v(vgl) * (1 - (floor((v(codeb) + 0.5) / 4) - 2 * floor((v(codeb) + 0.5) / 8)))
bdb1 db1 0 v = v(vgl) * (1 - (floor((v(codeb) + 0.5) / 2) - 2 * floor((v(codeb) + 0.5) / 4)))
bdb0 db0 0 v = v(vgl) * (1 - (floor((v(codeb) + 0.5) / 1) - 2 * floor((v(codeb) + 0.5) / 2)))

.control
set wr_singlescale
set wr_vecnames
op
let vbuf = v(vbuf)
let n1 = v(a1inn)
let vgl = v(vgl)
let iref = i(viref)
wrdata blocks_op.dat vbuf n1 vgl iref

* ladder A against its code, B idle; then A at the idle code against B's
dc vcodea 0 63 1
let ladder = -i(en1)
wrdata ladder_a.dat ladder
alter vcodea dc = @IDLE@
dc vcodeb 0 63 1
let ladder = -i(en1)
wrdata beside_a.dat ladder

* ladder B active, the same two sweeps
alter vena dc = 0
alter venan dc = {vdd}
alter venb dc = {vdd}
alter venbn dc = 0
alter vcodeb dc = @IDLE@
dc vcodea 0 63 1
let ladder = -i(en1)
wrdata beside_b.dat ladder
alter vcodea dc = @IDLE@
dc vcodeb 0 63 1
let ladder = -i(en1)
wrdata ladder_b.dat ladder

* M1 about zero V_DS
dc vm1 -2m 2m 0.5m
let m1 = -i(vm1)
wrdata m1.dat m1

* A1's open-loop gain and C_f
ac dec 20 1 1g
let gain = mag(v(a1out))
let phase = cph(v(a1out))
let cf = mag(imag(i(vfb) / v(a1out)) / (2 * pi * frequency))
wrdata a1_ac.dat gain phase cf
.endc
.end
