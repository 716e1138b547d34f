* cosim: trip_ctrl in Icarus (d_cosim) beside the transistor trip_top; beta 23 while disabled, enable, alpha 15 under a pd pulse, slow crossings of the new trips
.include spice/trip_top.spice
.include benches/fixture.spice
.param dvdd={2.4-vdd}

* supplies: the IP, the bench's own reference, the control logic's
vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}
vdigital dvdd 0 {dvdd}

* I_REF and photodiode (sig in uA)
* The input starts at 0 and sits at 0.1 uA from 2 us, while the host writes beta in power-down,
* enables at about 0.85 us and writes alpha, which raises pd from about 4.1 to 5.1 us. It then
* crosses the new upper trip (0.25 uA) and lower trip (-0.375 uA) at 10 nA/us, more than 5 us after
* pd falls.
xiref vddb 0 irefb iref_source
viref irefb iref 0
vsig sig 0 pwl(0 0 1u 0 2u 0.1 8.5u 0.1 9.5u 0.23 13.5u 0.27 15u -0.355 19u -0.395 19.5u 0)
xpd in 0 sig photodiode

* clock of 10 MHz on the digital supply
* A triangle has two breakpoints a period where a pulse has four, and ngspice cuts its step at each;
* the bridge still turns it into one clean edge a half period, at half the supply.
vclock clk 0 pwl(0 0 50n {dvdd} 100n 0) r=0

* control logic: the host sequence and trip_ctrl, compiled by make cosim
* A bridge with a band between its thresholds gives an unknown state on every clock edge, which
* Icarus takes as a second rising edge, so both thresholds sit at half the digital supply.
atologic [clk out] [clk_d out_d] to_logic
.model to_logic adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
* The host sends pd and the codes inverted, and the bridge inverts them back: digital nodes hold 0
* through the operating point, which then reads as pd high.
ahost [clk_d out_d] [pd_n a5_n a4_n a3_n a2_n a1_n a0_n b5_n b4_n b3_n b2_n b1_n b0_n ready_d decision_d] host
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trip_cosim.vvp"]
atoanalog [~pd_n ~a5_n ~a4_n ~a3_n ~a2_n ~a1_n ~a0_n ~b5_n ~b4_n ~b3_n ~b2_n ~b1_n ~b0_n ready_d decision_d]
+ [pdd a5d a4d a3d a2d a1d a0d b5d b4d b3d b2d b1d b0d ready decision] to_analog
.model to_analog dac_bridge out_low=0 out_high={dvdd} t_rise=2n t_fall=2n

* pd and codes reach trip_top through 2 kohm
rpd pdd pd 2k
ra5 a5d a5 2k
ra4 a4d a4 2k
ra3 a3d a3 2k
ra2 a2d a2 2k
ra1 a1d a1 2k
ra0 a0d a0 2k
rb5 b5d b5 2k
rb4 b4d b4 2k
rb3 b3d b3 2k
rb2 b2d b2 2k
rb1 b1d b1 2k
rb0 b0d b0 2k

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

.control
save v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
+ v(ready) v(decision) v(xdut.xsplit.hold) v(xdut.xsplit.ihold)
tran 20n 20u 0 100n
set wr_singlescale
set wr_vecnames
wrdata cosim.dat v(sig) v(out) v(pd) v(vdd) v(dvdd) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
+ v(ready) v(decision) v(xdut.xsplit.hold) v(xdut.xsplit.ihold)
.endc
.end
