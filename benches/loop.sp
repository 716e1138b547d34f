* loop: A1's and the buffer's loops broken at the amplifier outputs, Tian's double injection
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
* Input held at least 0.25 uA below the lower trip and 0.5 uA below zero, so out low is the only
* state that can hold at every code. With no input at code 0 the latch sits 15.6 nA from its upper
* trip, A2's output stage hangs off the rail, and the operating point converged only through
* ngspice's transient fallback. At ss_cold it did so too at code 63 with -0.25 uA, inside the
* hysteresis, and at code 0 with -0.27 uA.
vsig sig 0 {-max(0.5, 0.25 + (code + 1) / 64)}
xpd in 0 sig photodiode
vpd pdd 0 0
rpd pdd pd 2k
.param code=31
xa a5 a4 a3 a2 a1 a0 0 code_word level={dvdd} first={code} second={code}
xb b5 b4 b3 b2 b1 b0 0 code_word level={dvdd} first={code} second={code}

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out a1out n2 bufout vbuf
+ refout refgate copyout copygate trip_split
xload dvdd 0 out logic_load

* series source from driver to load, shunt source into the load side
vza n2 a1out dc 0 ac 0
iza 0 n2 dc 0 ac 0
vzb vbuf bufout dc 0 ac 0
izb 0 vbuf dc 0 ac 0
vzr refgate refout dc 0 ac 0
izr 0 refgate dc 0 ac 0
vzc copygate copyout dc 0 ac 0
izc 0 copygate dc 0 ac 0


.control

* a1 loop
alter vza ac = 1
ac dec 20 1k 1g
let a1_vdrv = v(a1out)
let a1_vload = v(n2)
alter vza ac = 0
alter iza ac = 1
ac dec 20 1k 1g
let a1_idrv = i(vza)
alter iza ac = 0

* buf loop
alter vzb ac = 1
ac dec 20 1k 1g
let buf_vdrv = v(bufout)
let buf_vload = v(vbuf)
alter vzb ac = 0
alter izb ac = 1
ac dec 20 1k 1g
let buf_idrv = i(vzb)
alter izb ac = 0

* ref loop
alter vzr ac = 1
ac dec 20 1k 1g
let ref_vdrv = v(refout)
let ref_vload = v(refgate)
alter vzr ac = 0
alter izr ac = 1
ac dec 20 1k 1g
let ref_idrv = i(vzr)
alter izr ac = 0

* copy loop
alter vzc ac = 1
ac dec 20 1k 1g
let copy_vdrv = v(copyout)
let copy_vload = v(copygate)
alter vzc ac = 0
alter izc ac = 1
ac dec 20 1k 1g
let copy_idrv = i(vzc)
alter izc ac = 0

* loop gains from the plots of each pair of runs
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
let buf_idrv_re = real(ac4.buf_idrv)
let buf_idrv_im = imag(ac4.buf_idrv)
let ref_vdrv_re = real(ac5.ref_vdrv)
let ref_vdrv_im = imag(ac5.ref_vdrv)
let ref_vload_re = real(ac5.ref_vload)
let ref_vload_im = imag(ac5.ref_vload)
let ref_idrv_re = real(ac6.ref_idrv)
let ref_idrv_im = imag(ac6.ref_idrv)
let copy_vdrv_re = real(ac7.copy_vdrv)
let copy_vdrv_im = imag(ac7.copy_vdrv)
let copy_vload_re = real(ac7.copy_vload)
let copy_vload_im = imag(ac7.copy_vload)
let copy_idrv_re = real(ac8.copy_idrv)
let copy_idrv_im = imag(ac8.copy_idrv)

set wr_singlescale
set wr_vecnames
wrdata loop.dat a1_vdrv_re a1_vdrv_im a1_vload_re a1_vload_im a1_idrv_re a1_idrv_im buf_vdrv_re buf_vdrv_im buf_vload_re buf_vload_im buf_idrv_re buf_idrv_im ref_vdrv_re ref_vdrv_im ref_vload_re ref_vload_im ref_idrv_re ref_idrv_im copy_vdrv_re copy_vdrv_im copy_vload_re copy_vload_im copy_idrv_re copy_idrv_im
.endc
.end
