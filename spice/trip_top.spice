* descant-trip: programmable current Schmitt trigger, top level above the xschem leaves

* trip_top ties each amplifier's output to the net it drives. trip_split keeps these pairs
* apart, so that the loop bench can break A1, the buffer and trip_bias's two regulation loops.
.subckt trip_top vdd vss iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out
xsplit vdd vss iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out n2 n2 vbuf vbuf
+ rcas rcas ccas ccas trip_split
.ends trip_top

.subckt trip_split vdd vss iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out
+ a1out n2 bufout vbuf refout refgate copyout copygate

* bias, V_BIAS and its buffer
xbias vdd vss iref pdi pdb ia ib nbuf na1 na2 ihold vbias vgl ioff
+ refout refgate copyout copygate trip_bias
xvbias vdd vss pdb vbias trip_vbias
xbuf vdd vss pdb nbuf vbias vbuf bufout trip_buf
xrail vbuf vss pdi vgl trip_rail

* A1 holds N1 (in) at vbuf through M1, A2 reads N2 against N1; N1 is parked in power-down
xa1 vdd vss pdi pdb na1 vbuf in a1out n2 trip_a1
xa2 vdd vss pdb na2 in n2 cmp trip_a2

* receivers, decision hold-off, XOR steering, wake hold, output; code switch drivers on vgl
xsteer vdd vss pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 cmp ihold pdi pdb hold
+ en_a en_an en_b en_bn sa5 sa4 sa3 sa2 sa1 sa0 da5 da4 da3 da2 da1 da0
+ sb5 sb4 sb3 sb2 sb1 sb0 db5 db4 db3 db2 db1 db0 out vgl ioff trip_steer

* ladders, feed steering and M1; ladder gates on vgl, M1 on pdb, so neither leaks in power-down
xcore pdb vgl vss in n2 vbuf ia ib en_a en_an en_b en_bn
+ sa5 sa4 sa3 sa2 sa1 sa0 da5 da4 da3 da2 da1 da0
+ sb5 sb4 sb3 sb2 sb1 sb0 db5 db4 db3 db2 db1 db0 trip_core

* sinks from N1 what the ladders' gate current puts into it, from a replica on pdb
xleak pdb in vss trip_leak

* estimated wire loads between blocks
* The core's own wiring now comes from its extraction. These stay for the routing between the
* core and its neighbours (A1, A2, the buffer, the rail, trip_bias and trip_steer), which is not
* drawn yet, and they are kept out of the leaves so that LVS sees none of them.
cw_in in vss 60f
cw_n2 n2 vss 40f
cw_vbuf vbuf vss 60f
cw_vbias vbias vss 10f
cw_vgl vgl vss 60f
cw_ia ia vss 20f
cw_ib ib vss 20f
cw_cmp cmp vss 10f
cw_en_a en_a vss 10f
cw_en_b en_b vss 10f
cw_en_an en_an vss 10f
cw_en_bn en_bn vss 10f
cw_hold hold vss 20f
cw_pdb pdb vss 30f
cw_pdi pdi vss 30f
.ends trip_split
