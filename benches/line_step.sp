line_step: rated step at the line's input, each tap point loaded by a tap input
* ----------------------------------------------------------------------
* line_step.sp          Step response at the four tap points, line alone
* ----------------------------------------------------------------------
*
* The drawn line alone: the input buffer's output stage and the taps'
* inputs are bench devices (benches/tap_input.sp), so only the line is a
* block here. A 200 mVppd step at the pins leaves 124 mVppd at the
* buffer's loads (gain 0.62), which the bench applies through the same
* 380 ohm loads and two-instance followers as input_buffer.sp.

.include circuits/delay_line.sp
.include benches/tap_input.sp

.param vld = {vdd-0.38}

* supplies and the line's four bias currents, as the bias block gives them
vvcc   vcc   0 {vdd}
ib1    vcc ib1 100u
ib2    vcc ib2 100u
ib3    vcc ib3 100u
ib4    vcc ib4 100u
vpdh   pdh  0 0
vpdhb  pdhb 0 {vdd}

* buffer loads stepped by 124 mVppd; the 15 ps ramp stands for a 25 GHz source
vsrc_p src_p 0 pwl(0 {vld-0.031} 200p {vld-0.031} 215p {vld+0.031})
vsrc_n src_n 0 pwl(0 {vld+0.031} 200p {vld+0.031} 215p {vld-0.031})
rl_p   src_p drv_p 380
rl_n   src_n drv_n 380
xqfpa  vcc drv_p line_p 0 npn13G2
xqfpb  vcc drv_p line_p 0 npn13G2
xqfna  vcc drv_n line_n 0 npn13G2
xqfnb  vcc drv_n line_n 0 npn13G2
itf_p  line_p 0 1m
itf_n  line_n 0 1m

* tap 0 is on the buffer; taps 1 to 4 load the line
xline line_p line_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+ ib1 ib2 ib3 ib4 pdh pdhb vcc 0 delay_line
xtap1 tap1_p tap1_n vcc 0 tap_input
xtap2 tap2_p tap2_n vcc 0 tap_input
xtap3 tap3_p tap3_n vcc 0 tap_input
xtap4 tap4_p tap4_n vcc 0 tap_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tap1_p) v(tap1_n) v(tap2_p) v(tap2_n) v(tap3_p) v(tap3_n) v(tap4_p) v(tap4_n)
tran 1p 1.0n 0 2p
let tap1 = v(tap1_p) - v(tap1_n)
let tap2 = v(tap2_p) - v(tap2_n)
let tap3 = v(tap3_p) - v(tap3_n)
let tap4 = v(tap4_p) - v(tap4_n)
wrdata line_step.dat tap1 tap2 tap3 tap4
.endc
.end
