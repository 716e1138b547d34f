* loop: A1's and the buffer's loops broken at the amplifier outputs, Tian's double injection
.include spice/trip_top.spice
.include benches/fixture.spice
.param dvdd={2.4-vdd}

* supplies: the IP, the bench's own reference, the control logic's
vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}
vdigital dvdd 0 {dvdd}

* I_REF and photodiode
xiref vddb 0 irefb iref_source
viref irefb iref 0
vsig sig 0 0
xpd in 0 sig photodiode
vpd pdd 0 0
rpd pdd pd 2k
.param code=31
xa a5 a4 a3 a2 a1 a0 0 code_word level={dvdd} first={code} second={code}
xb b5 b4 b3 b2 b1 b0 0 code_word level={dvdd} first={code} second={code}

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out a1out n2 bufout vbuf trip_split
xload dvdd 0 out logic_load

* series source from driver to load, shunt source into the load side
vza n2 a1out dc 0 ac 0
iza 0 n2 dc 0 ac 0
vzb vbuf bufout dc 0 ac 0
izb 0 vbuf dc 0 ac 0

* KLU for the operating point: with SPARSE, Newton chatters at A2's second-stage node at small
* codes (it sits off the rail with about 1 mV at A2's input) and ngspice falls back to a transient op.
* KLU converges there directly, to within 0.3 uV of that transient op.
.option klu

.control
alter vza ac = 1
ac dec 20 1k 1g
let a1_vdrv = v(a1out)
let a1_vload = v(n2)
alter vza ac = 0
alter iza ac = 1
ac dec 20 1k 1g
let a1_idrv = i(vza)
alter iza ac = 0
alter vzb ac = 1
ac dec 20 1k 1g
let buf_vdrv = v(bufout)
let buf_vload = v(vbuf)
alter vzb ac = 0
alter izb ac = 1
ac dec 20 1k 1g
let buf_idrv = i(vzb)
let a1_vdrv_re = real(ac1.a1_vdrv)
let a1_vdrv_im = imag(ac1.a1_vdrv)
let a1_vload_re = real(ac1.a1_vload)
let a1_vload_im = imag(ac1.a1_vload)
let a1_idrv_re = real(ac2.a1_idrv)
let a1_idrv_im = imag(ac2.a1_idrv)
let buf_vdrv_re = real(ac3.buf_vdrv)
let buf_vdrv_im = imag(ac3.buf_vdrv)
let buf_vload_re = real(ac3.buf_vload)
let buf_vload_im = imag(ac3.buf_vload)
let buf_idrv_re = real(buf_idrv)
let buf_idrv_im = imag(buf_idrv)
set wr_singlescale
set wr_vecnames
wrdata loop.dat a1_vdrv_re a1_vdrv_im a1_vload_re a1_vload_im a1_idrv_re a1_idrv_im buf_vdrv_re buf_vdrv_im buf_vload_re buf_vload_im buf_idrv_re buf_idrv_im
.endc
.end
