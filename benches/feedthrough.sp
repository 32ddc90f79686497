feedthrough: zero-weight feedthrough of each tap at 1 GHz
* ----------------------------------------------------------------------
* feedthrough.sp        Tap rejection at code 0 against full weight
* ----------------------------------------------------------------------
*
* Every tap has its DAC, and all five feed the summer with the trim DAC at
* code 0. One tap at a time is driven through 50 ohm per side, at code 0
* and at +31, while the others sit at code 0 with their inputs held at the
* tap-point level.

.include benches/limamp_load.sp

* ----------------------------------------------------------------------
* Supplies, bias, summer and output load
* ----------------------------------------------------------------------

Vcc    vcc   0 {vdd}
Vdig   vdig  0 {vdig}
Vbench bench 0 {vdd}
Iiref  bench iref 100u
Vpd    pd    0 0
Vlow   low   0 0
.csparam logic_level={vdig}

Xbias iref pd pdh pdhb ib_buf ib_st1 ib_st2 ib_st3 ib_st4
+ ib_tap0 ib_tap1 ib_tap2 ib_tap3 ib_tap4
+ ib_dac0 ib_dac1 ib_dac2 ib_dac3 ib_dac4 ib_trim ib_sum ib_cmp ib_test vcc vdig 0 bias

* outputs whose blocks are absent land on their own diode loads
Xnbuf ib_buf ib_buf 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=13.36u pd=6.68u
Xnst1 ib_st1 ib_st1 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=13.36u pd=6.68u
Xnst2 ib_st2 ib_st2 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=13.36u pd=6.68u
Xnst3 ib_st3 ib_st3 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=13.36u pd=6.68u
Xnst4 ib_st4 ib_st4 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=13.36u pd=6.68u
Xncmp ib_cmp ib_cmp 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=13.36u pd=6.68u
Xntst ib_test ib_test 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=13.36u pd=6.68u

Xtrim sum_p sum_n low low low low low low ib_trim pdh pdhb vcc vdig 0 current_dac
Xsum  sum_p sum_n out_p out_n ib_sum pdh pdhb vcc 0 summer
Vload vload 0 {vdd}
Xload out_p out_n vload 0 limamp_load

* ----------------------------------------------------------------------
* Tap 0
* ----------------------------------------------------------------------

Vsrc0_p src0_p 0 dc {vdd-0.4} ac 0
Vsrc0_n src0_n 0 dc {vdd-0.4} ac 0 180
Rsrc0_p src0_p tin0_p 50
Rsrc0_n src0_n tin0_n 50
Vcode0 code0 0 0
Xtap0 tin0_p tin0_n ctlp0 ctln0 sum_p sum_n ib_tap0 pdh pdhb vcc 0 gilbert_tap
Xdac0 ctlp0 ctln0 low code0 code0 code0 code0 code0 ib_dac0 pdh pdhb vcc vdig 0 current_dac

* ----------------------------------------------------------------------
* Tap 1
* ----------------------------------------------------------------------

Vsrc1_p src1_p 0 dc {vdd-0.4} ac 0
Vsrc1_n src1_n 0 dc {vdd-0.4} ac 0 180
Rsrc1_p src1_p tin1_p 50
Rsrc1_n src1_n tin1_n 50
Vcode1 code1 0 0
Xtap1 tin1_p tin1_n ctlp1 ctln1 sum_p sum_n ib_tap1 pdh pdhb vcc 0 gilbert_tap
Xdac1 ctlp1 ctln1 low code1 code1 code1 code1 code1 ib_dac1 pdh pdhb vcc vdig 0 current_dac

* ----------------------------------------------------------------------
* Tap 2
* ----------------------------------------------------------------------

Vsrc2_p src2_p 0 dc {vdd-0.4} ac 0
Vsrc2_n src2_n 0 dc {vdd-0.4} ac 0 180
Rsrc2_p src2_p tin2_p 50
Rsrc2_n src2_n tin2_n 50
Vcode2 code2 0 0
Xtap2 tin2_p tin2_n ctlp2 ctln2 sum_p sum_n ib_tap2 pdh pdhb vcc 0 gilbert_tap
Xdac2 ctlp2 ctln2 low code2 code2 code2 code2 code2 ib_dac2 pdh pdhb vcc vdig 0 current_dac

* ----------------------------------------------------------------------
* Tap 3
* ----------------------------------------------------------------------

Vsrc3_p src3_p 0 dc {vdd-0.4} ac 0
Vsrc3_n src3_n 0 dc {vdd-0.4} ac 0 180
Rsrc3_p src3_p tin3_p 50
Rsrc3_n src3_n tin3_n 50
Vcode3 code3 0 0
Xtap3 tin3_p tin3_n ctlp3 ctln3 sum_p sum_n ib_tap3 pdh pdhb vcc 0 gilbert_tap
Xdac3 ctlp3 ctln3 low code3 code3 code3 code3 code3 ib_dac3 pdh pdhb vcc vdig 0 current_dac

* ----------------------------------------------------------------------
* Tap 4
* ----------------------------------------------------------------------

Vsrc4_p src4_p 0 dc {vdd-0.4} ac 0
Vsrc4_n src4_n 0 dc {vdd-0.4} ac 0 180
Rsrc4_p src4_p tin4_p 50
Rsrc4_n src4_n tin4_n 50
Vcode4 code4 0 0
Xtap4 tin4_p tin4_n ctlp4 ctln4 sum_p sum_n ib_tap4 pdh pdhb vcc 0 gilbert_tap
Xdac4 ctlp4 ctln4 low code4 code4 code4 code4 code4 ib_dac4 pdh pdhb vcc vdig 0 current_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let logic_v = logic_level
set logic = "$&logic_v"

* code 31 drives d4..d0 of the tap from one source
foreach k 0 1 2 3 4
  alter @vsrc{$k}_p[acmag] = 0.5
  alter @vsrc{$k}_n[acmag] = 0.5
  ac lin 1 1e9 1e9
  let h_zero = abs(v(out_p) - v(out_n))
  set zero = "$&h_zero"
  alter vcode{$k} dc = $logic
  ac lin 1 1e9 1e9
  let h_full = abs(v(out_p) - v(out_n))
  let h_zero = $zero
  wrdata feedthrough{$k}.dat h_full h_zero
  alter vcode{$k} dc = 0
  alter @vsrc{$k}_p[acmag] = 0
  alter @vsrc{$k}_n[acmag] = 0
  destroy all
end
.endc

.end
