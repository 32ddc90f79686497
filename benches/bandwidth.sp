bandwidth: last tap at full weight, others at zero
* ----------------------------------------------------------------------
* bandwidth.sp          Last-tap bandwidth of the whole circuit
* ----------------------------------------------------------------------

.include circuits/equalizer_core.sp
.include benches/limamp_load.sp

* supplies and bench reference
vvcc   vcc   0 {vdd}
vvdig  vdig  0 {vdig}
vbench bench 0 {vdd}
iiref  bench iref 100u

* driver, 50 ohm a side
vsrc_p src_p 0 dc {vdd-0.3} ac 0.5
vsrc_n src_n 0 dc {vdd-0.3} ac 0.5 180
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* tap 4 at +31, taps 0 to 3, trim and test at 0
vc0 c0 0 dc 0
vc4 c4_on 0 dc {vdig}
vpd pd 0 dc 0

xcore in_p in_n out_p out_n iref pd
+ c0 c0 c0 c0 c0 c0
+ c0 c0 c0 c0 c0 c0
+ c0 c0 c0 c0 c0 c0
+ c0 c0 c0 c0 c0 c0
+ c0 c4_on c4_on c4_on c4_on c4_on
+ c0 c0 c0 c0 c0 c0
+ c0 c0 c0 c0 c0 c0
+ c0 c0 cmp_q vcc vdig 0 equalizer_core
vload  vload 0 {vdd}
xload  out_p out_n vload 0 limamp_load

.control
set wr_singlescale
set wr_vecnames
ac dec 50 10e6 60e9
let h_re = real(v(out_p)-v(out_n))
let h_im = imag(v(out_p)-v(out_n))
wrdata bandwidth.dat h_re h_im
.endc
.end
