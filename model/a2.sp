* model bench: A2 on ramps of N2 - N1 at two slopes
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

* bias, V_BIAS and buffer as in trip_top, ladder feeds held near vbuf
xbias vdd 0 iref pdi pdb ia ib nbuf na1 na2 ihold vbias vgl ioff rcas rcas ccas ccas trip_bias
xvbias vdd 0 pdb vbias trip_vbias
xbuf vdd 0 pdb nbuf vbias vbuf vbuf trip_buf
xrail vbuf 0 pdi vgl trip_rail
vihold ihold 0 0
vioff ioff 0 0
efa ia 0 vbuf 0 1
efb ib 0 vbuf 0 1

* N1 follows vbuf and N2 is ramped against it; cmp drives a logic input as in trip_steer
xa2 vdd 0 pdb na2 in n2 cmp trip_a2
ein in 0 vbuf 0 1
en2 n2 in ramp 0 1
vramp ramp 0 pwl(@RAMP@)
cw_cmp cmp 0 10f
xreceiver vdd 0 cmp logic_load

.control
set wr_singlescale
set wr_vecnames
tran 5n @STOP@ 0 20n
wrdata a2.dat v(ramp) v(cmp) v(vdd)
.endc
.end
