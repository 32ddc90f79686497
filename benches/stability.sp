stability: Tian loop gain of each delay stage's shunt feedback loop, differential and common mode
* ----------------------------------------------------------------------
* stability.sp          Shunt-loop margins of every stage
* ----------------------------------------------------------------------

.include benches/limamp_load.sp

* ----------------------------------------------------------------------
* Supplies, bias and control
* ----------------------------------------------------------------------
vvcc    vcc   0 {vdd}
vvdig   vdig  0 {vdig}
vbench  bench 0 {vdd}
iiref   bench iref 100u
vpd     pd    0 0
vlo     lo    0 0

xbias   iref pd pdh pdhb ib_buf ib_st1 ib_st2 ib_st3 ib_st4
+       ib_tap0 ib_tap1 ib_tap2 ib_tap3 ib_tap4
+       ib_dac0 ib_dac1 ib_dac2 ib_dac3 ib_dac4 ib_trim ib_sum ib_cmp ib_test vcc vdig 0 bias

* ----------------------------------------------------------------------
* Quiet source, 50 ohm a side
* ----------------------------------------------------------------------
vcm     cm    0 {vdd-0.3}
rs_p    cm in_p 50
rs_n    cm in_n 50

* ----------------------------------------------------------------------
* Buffer and line, each shunt loop broken by a Tian probe
* ----------------------------------------------------------------------
xbuf    in_p in_n tap0_p tap0_n link0_p link0_n ib_buf pdh pdhb vcc 0 input_buffer

xamp1   link0_p link0_n tap1_p tap1_n shunt1_p shunt1_n link1_p link1_n ib_st1 pdh pdhb vcc 0 delay_stage_amp
xfb1    tap1_p tap1_n return1_p return1_n 0 delay_stage_fb
vpr1_p  shunt1_p return1_p dc 0 ac 0
vpr1_n  shunt1_n return1_n dc 0 ac 0 180
ipr1_p  0 shunt1_p dc 0 ac 0
ipr1_n  0 shunt1_n dc 0 ac 0 180

xamp2   link1_p link1_n tap2_p tap2_n shunt2_p shunt2_n link2_p link2_n ib_st2 pdh pdhb vcc 0 delay_stage_amp
xfb2    tap2_p tap2_n return2_p return2_n 0 delay_stage_fb
vpr2_p  shunt2_p return2_p dc 0 ac 0
vpr2_n  shunt2_n return2_n dc 0 ac 0 180
ipr2_p  0 shunt2_p dc 0 ac 0
ipr2_n  0 shunt2_n dc 0 ac 0 180

xamp3   link2_p link2_n tap3_p tap3_n shunt3_p shunt3_n link3_p link3_n ib_st3 pdh pdhb vcc 0 delay_stage_amp
xfb3    tap3_p tap3_n return3_p return3_n 0 delay_stage_fb
vpr3_p  shunt3_p return3_p dc 0 ac 0
vpr3_n  shunt3_n return3_n dc 0 ac 0 180
ipr3_p  0 shunt3_p dc 0 ac 0
ipr3_n  0 shunt3_n dc 0 ac 0 180

xamp4   link3_p link3_n tap4_p tap4_n shunt4_p shunt4_n link4_p link4_n ib_st4 pdh pdhb vcc 0 delay_stage_amp
xfb4    tap4_p tap4_n return4_p return4_n 0 delay_stage_fb
vpr4_p  shunt4_p return4_p dc 0 ac 0
vpr4_n  shunt4_n return4_n dc 0 ac 0 180
ipr4_p  0 shunt4_p dc 0 ac 0
ipr4_n  0 shunt4_n dc 0 ac 0 180

* ----------------------------------------------------------------------
* Wire loads of the drawn line
* ----------------------------------------------------------------------
* The loops are broken inside the stages, so this bench runs the stage's
* schematic and adds the wiring that the extraction of the drawn line
* finds on each stage's nets, written into wire_loads.sp by the bench.
.include wire_loads.sp

* stage 4 drives a full stage, whose input matches the line's dummy; the
* comparator is absent here, so its bias output feeds this stage
xdummy  link4_p link4_n tap5_p tap5_n link5_p link5_n ib_cmp pdh pdhb vcc 0 delay_stage

* ----------------------------------------------------------------------
* Taps at code 0, summer and output load
* ----------------------------------------------------------------------
xtap0   tap0_p tap0_n ctl0_p ctl0_n sum_p sum_n ib_tap0 pdh pdhb vcc 0 gilbert_tap
xtap1   tap1_p tap1_n ctl1_p ctl1_n sum_p sum_n ib_tap1 pdh pdhb vcc 0 gilbert_tap
xtap2   tap2_p tap2_n ctl2_p ctl2_n sum_p sum_n ib_tap2 pdh pdhb vcc 0 gilbert_tap
xtap3   tap3_p tap3_n ctl3_p ctl3_n sum_p sum_n ib_tap3 pdh pdhb vcc 0 gilbert_tap
xtap4   tap4_p tap4_n ctl4_p ctl4_n sum_p sum_n ib_tap4 pdh pdhb vcc 0 gilbert_tap
xdac0   ctl0_p ctl0_n lo lo lo lo lo lo ib_dac0 pdh pdhb vcc vdig 0 current_dac
xdac1   ctl1_p ctl1_n lo lo lo lo lo lo ib_dac1 pdh pdhb vcc vdig 0 current_dac
xdac2   ctl2_p ctl2_n lo lo lo lo lo lo ib_dac2 pdh pdhb vcc vdig 0 current_dac
xdac3   ctl3_p ctl3_n lo lo lo lo lo lo ib_dac3 pdh pdhb vcc vdig 0 current_dac
xdac4   ctl4_p ctl4_n lo lo lo lo lo lo ib_dac4 pdh pdhb vcc vdig 0 current_dac
xsum    sum_p sum_n out_p out_n ib_sum pdh pdhb vcc 0 summer
xtrim   sum_p sum_n lo lo lo lo lo lo ib_trim pdh pdhb vcc vdig 0 current_dac
xtest   tap0_n tap0_p lo lo lo lo lo lo ib_test pdh pdhb vcc vdig 0 current_dac
vload   vload 0 {vdd}
xload   out_p out_n vload 0 limamp_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach k 1 2 3 4

* voltage injection
  alter @vpr{$k}_p[acmag] = 0.5
  alter @vpr{$k}_n[acmag] = 0.5
  ac dec 40 100meg 500g
  let tv = -(v(return{$k}_p) - v(return{$k}_n))/(v(shunt{$k}_p) - v(shunt{$k}_n))
  set voltage_plot = $curplot
  alter @vpr{$k}_p[acmag] = 0
  alter @vpr{$k}_n[acmag] = 0

* current injection
  alter @ipr{$k}_p[acmag] = 1
  alter @ipr{$k}_n[acmag] = 1
  ac dec 40 100meg 500g
  let ix = -(i(vpr{$k}_p) - i(vpr{$k}_n))
  let ti = -ix/(ix + 2)
  alter @ipr{$k}_p[acmag] = 0
  alter @ipr{$k}_n[acmag] = 0

* ratios of both runs, for the post step
  let tv = {$voltage_plot}.tv
  let tv_re = real(tv)
  let tv_im = imag(tv)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata stability{$k}.dat tv_re tv_im ti_re ti_im

* common-mode voltage injection, both sides in phase
  alter @vpr{$k}_n[acphase] = 0
  alter @vpr{$k}_p[acmag] = 0.5
  alter @vpr{$k}_n[acmag] = 0.5
  ac dec 40 100meg 500g
  let tv = -(v(return{$k}_p) + v(return{$k}_n))/(v(shunt{$k}_p) + v(shunt{$k}_n))
  set voltage_plot = $curplot
  alter @vpr{$k}_p[acmag] = 0
  alter @vpr{$k}_n[acmag] = 0

* common-mode current injection
  alter @ipr{$k}_n[acphase] = 0
  alter @ipr{$k}_p[acmag] = 1
  alter @ipr{$k}_n[acmag] = 1
  ac dec 40 100meg 500g
  let ix = -(i(vpr{$k}_p) + i(vpr{$k}_n))
  let ti = -ix/(ix + 2)
  alter @ipr{$k}_p[acmag] = 0
  alter @ipr{$k}_n[acmag] = 0

  let tv = {$voltage_plot}.tv
  let tv_re = real(tv)
  let tv_im = imag(tv)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata stability_cm{$k}.dat tv_re tv_im ti_re ti_im
end
.endc
.end
