* innoise: noise at A2's input (N2 - N1) near a trip, and the input current that stands for it
.include spice/trip_top.spice
.include benches/fixture.spice
.param dvdd={2.4-vdd}

* supplies: the IP, the bench's own reference, the control logic's
vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}
vdigital dvdd 0 {dvdd}

* I_REF and photodiode (sig in uA): awake at code 31, input 0.3 uA with out low
xiref vddb 0 irefb iref_source
viref irefb iref 0
vsig sig 0 dc 0.3 ac 1
xpd in 0 sig photodiode
vpd pd 0 0
xa a5 a4 a3 a2 a1 a0 0 code_word level={dvdd} first=31 second=31
xb b5 b4 b3 b2 b1 b0 0 code_word level={dvdd} first=31 second=31

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load
.nodeset v(xdut.xsplit.xsteer.cmp_g)=0

* The total at N2 - N1 divided by the low-frequency transimpedance from the input is the
* input current of equal effect. It is pessimistic, because most of the noise lies at 1 to 10 MHz
* where the transimpedance has fallen.
.control
noise v(xdut.n2, in) vsig dec 20 100 1G
setplot noise1
let transimpedance = onoise_spectrum[0] / inoise_spectrum[0]
setplot noise2
let microvolts = onoise_total * 1e6
let nanoamps = onoise_total / noise1.transimpedance * 1e3
echo "a2_input_uv = $&microvolts"
echo "equivalent_na = $&nanoamps"
.endc
.end
