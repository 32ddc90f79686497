line_step: rated step through the input buffer and the line, taps at code 0
* ----------------------------------------------------------------------
* line_step.sp          Step response at the four tap points
* ----------------------------------------------------------------------

.include circuits/equalizer_core.sp
.include benches/limamp_load.sp

.param vcm = {vdd-0.3}

* supplies and bench reference
vvcc   vcc   0 {vdd}
vvdig  vdig  0 {vdig}
vbench bench 0 {vdd}
iiref  bench iref 100u

* Each side swings 0.2 V open circuit into 50 ohm, so the pins see a
* 200 mVppd step. The 15 ps ramp stands for a 25 GHz source.
vsrc_p src_p 0 pwl(0 {vcm-0.05} 200p {vcm-0.05} 215p {vcm+0.05})
vsrc_n src_n 0 pwl(0 {vcm+0.05} 200p {vcm+0.05} 215p {vcm-0.05})
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* every tap and the trim at code 0
vc0 c0 0 dc 0
vpd pd 0 dc 0

xcore in_p in_n out_p out_n iref pd
+ c0 c0 c0 c0 c0 c0
+ c0 c0 c0 c0 c0 c0
+ c0 c0 c0 c0 c0 c0
+ c0 c0 c0 c0 c0 c0
+ c0 c0 c0 c0 c0 c0
+ c0 c0 c0 c0 c0 c0
+ c0 c0 cmp_q vcc vdig 0 equalizer_core
vload  vload 0 {vdd}
xload  out_p out_n vload 0 limamp_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.tap1_p) v(xcore.tap1_n) v(xcore.tap2_p) v(xcore.tap2_n)
+ v(xcore.tap3_p) v(xcore.tap3_n) v(xcore.tap4_p) v(xcore.tap4_n)
tran 1p 1.0n 0 2p
let tap1 = v(xcore.tap1_p) - v(xcore.tap1_n)
let tap2 = v(xcore.tap2_p) - v(xcore.tap2_n)
let tap3 = v(xcore.tap3_p) - v(xcore.tap3_n)
let tap4 = v(xcore.tap4_p) - v(xcore.tap4_n)
wrdata line_step.dat tap1 tap2 tap3 tap4
.endc
.end
