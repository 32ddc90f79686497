tap_ac: one tap through the summer, gain against code, headroom
* ----------------------------------------------------------------------
* tap_ac.sp             Tap and summer gain, bandwidth and headroom
* ----------------------------------------------------------------------
*
* Tap 2 is driven through 50 ohm per side (the line's output impedance)
* and swept over codes. The other four taps sit at code 0 with their
* inputs held at the tap-point level, and the trim DAC is at code 0.
* Gains are taken from the source voltage to out_p - out_n.

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------
* Output load
* ----------------------------------------------------------------------

* stands in for the limiting amplifier input until benches/limamp_load.sp exists
.subckt bench_load in_p in_n vcc vss
Xload_p1 col_n in_p tail vss npn13G2
Xload_p2 col_n in_p tail vss npn13G2
Xload_n1 col_p in_n tail vss npn13G2
Xload_n2 col_p in_n tail vss npn13G2
Rcol_p vcc col_p 200
Rcol_n vcc col_n 200
Itail tail vss 2m
Cwire_p in_p vss 20f
Cwire_n in_n vss 20f
.ends bench_load

* ----------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------

Vcc   vcc  0 {vdd}
Vdig  vdig 0 {vdig}
Vpdh  pdh  0 0
Vpdhb pdhb 0 {vdd}
Vhigh high 0 {vdig}
Vlow  low  0 0

Ib_tap0 vcc ib_tap0 100u
Ib_tap1 vcc ib_tap1 100u
Ib_tap2 vcc ib_tap2 100u
Ib_tap3 vcc ib_tap3 100u
Ib_tap4 vcc ib_tap4 100u
Ib_dac0 vcc ib_dac0 100u
Ib_dac1 vcc ib_dac1 100u
Ib_dac2 vcc ib_dac2 100u
Ib_dac3 vcc ib_dac3 100u
Ib_dac4 vcc ib_dac4 100u
Ib_trim vcc ib_trim 400u
Ib_sum  vcc ib_sum  100u

* ----------------------------------------------------------------------
* Tap inputs
* ----------------------------------------------------------------------

Vsrc_p src_p 0 dc {vdd-0.4} ac 0.5
Vsrc_n src_n 0 dc {vdd-0.4} ac 0.5 180
Vidle  idle  0 dc {vdd-0.4}

Rsrc2_p src_p tin2_p 50
Rsrc2_n src_n tin2_n 50
Rsrc0_p idle tin0_p 50
Rsrc0_n idle tin0_n 50
Rsrc1_p idle tin1_p 50
Rsrc1_n idle tin1_n 50
Rsrc3_p idle tin3_p 50
Rsrc3_n idle tin3_n 50
Rsrc4_p idle tin4_p 50
Rsrc4_n idle tin4_n 50

* ----------------------------------------------------------------------
* Taps, DACs, summer and load
* ----------------------------------------------------------------------

* driven tap code, d5 high is negative
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0

Xtap0 tin0_p tin0_n ctlp0 ctln0 sum_p sum_n ib_tap0 pdh pdhb vcc 0 gilbert_tap
Xtap1 tin1_p tin1_n ctlp1 ctln1 sum_p sum_n ib_tap1 pdh pdhb vcc 0 gilbert_tap
Xtap2 tin2_p tin2_n ctlp2 ctln2 sum_p sum_n ib_tap2 pdh pdhb vcc 0 gilbert_tap
Xtap3 tin3_p tin3_n ctlp3 ctln3 sum_p sum_n ib_tap3 pdh pdhb vcc 0 gilbert_tap
Xtap4 tin4_p tin4_n ctlp4 ctln4 sum_p sum_n ib_tap4 pdh pdhb vcc 0 gilbert_tap

Xdac0 ctlp0 ctln0 low low low low low low ib_dac0 pdh pdhb vcc vdig 0 current_dac
Xdac1 ctlp1 ctln1 low low low low low low ib_dac1 pdh pdhb vcc vdig 0 current_dac
Xdac2 ctlp2 ctln2 d5  d4  d3  d2  d1  d0  ib_dac2 pdh pdhb vcc vdig 0 current_dac
Xdac3 ctlp3 ctln3 low low low low low low ib_dac3 pdh pdhb vcc vdig 0 current_dac
Xdac4 ctlp4 ctln4 low low low low low low ib_dac4 pdh pdhb vcc vdig 0 current_dac
Xtrim sum_p sum_n low low low low low low ib_trim pdh pdhb vcc vdig 0 current_dac

Xsum  sum_p sum_n out_p out_n ib_sum pdh pdhb vcc 0 summer
Xload out_p out_n vcc 0 bench_load

.control
set num_threads=1
op
let logic_v = v(high)
let level_v = v(vcc) - 0.4
set logic = "$&logic_v"
set level = "$&level_v"
destroy all

* ----------------------------------------------------------------------
* Gain against code
* ----------------------------------------------------------------------

foreach code 0 8 16 31 -31
  set label = $code
  alter vd5 dc = 0
  alter vd4 dc = 0
  alter vd3 dc = 0
  alter vd2 dc = 0
  alter vd1 dc = 0
  alter vd0 dc = 0
  if $code = 8
    alter vd3 dc = $logic
  end
  if $code = 16
    alter vd4 dc = $logic
  end
  if $code = 31
    alter vd4 dc = $logic
    alter vd3 dc = $logic
    alter vd2 dc = $logic
    alter vd1 dc = $logic
    alter vd0 dc = $logic
  end
  if $code = -31
    set label = m31
    alter vd5 dc = $logic
    alter vd4 dc = $logic
    alter vd3 dc = $logic
    alter vd2 dc = $logic
    alter vd1 dc = $logic
    alter vd0 dc = $logic
  end
  ac dec 20 1e6 100e9
  let h = (v(out_p) - v(out_n))
  let mag = abs(h)
  let ph = 180/pi*cph(h)
  meas ac g_dc   find mag at=1e6
  meas ac g_1g   find mag at=1e9
  meas ac g_5g   find mag at=5e9
  meas ac g_10g  find mag at=10e9
  meas ac ph_dc  find ph at=1e6
  meas ac ph_10g find ph at=10e9
  let sgn = 1
  if ph_dc > 90
    let sgn = -1
  end
  if ph_dc < -90
    let sgn = -1
  end
  let ratio = mag/g_dc
  meas ac bw when ratio=0.7071 fall=1
  let gdc = sgn*g_dc
  let g1 = g_1g
  let g5 = g_5g
  let g10 = g_10g
  let bwg = bw/1e9
  let p10 = ph_10g - ph_dc
  echo "gain_dc_code_$label = $&gdc"
  echo "gain_1g_code_$label = $&g1"
  echo "gain_5g_code_$label = $&g5"
  echo "gain_10g_code_$label = $&g10"
  echo "phase_10g_code_$label = $&p10"
  echo "bandwidth_ghz_code_$label = $&bwg"
  destroy all
end

* ----------------------------------------------------------------------
* Headroom
* ----------------------------------------------------------------------

* codes +31, 0 and -31 with the input at 0 and at +/-100 mV, the peaks of 200 mVppd
set vce_hi = 0
set vce_lo = 10
foreach code 31 0 -31
  alter vd5 dc = 0
  alter vd4 dc = 0
  alter vd3 dc = 0
  alter vd2 dc = 0
  alter vd1 dc = 0
  alter vd0 dc = 0
  if $code = 31
    alter vd4 dc = $logic
    alter vd3 dc = $logic
    alter vd2 dc = $logic
    alter vd1 dc = $logic
    alter vd0 dc = $logic
  end
  if $code = -31
    alter vd5 dc = $logic
    alter vd4 dc = $logic
    alter vd3 dc = $logic
    alter vd2 dc = $logic
    alter vd1 dc = $logic
    alter vd0 dc = $logic
  end
  foreach swing -0.05 0 0.05
    let vp = $level + $swing
    let vn = $level - $swing
    alter vsrc_p dc = $&vp
    alter vsrc_n dc = $&vn
    op
    foreach k 0 1 2 3 4
      let vce = vector(12)
      let vce[0]  = v(vcc) - v(xtap{$k}.fe_p)
      let vce[1]  = v(vcc) - v(xtap{$k}.fe_n)
      let vce[2]  = v(xtap{$k}.c_p) - v(xtap{$k}.e_p)
      let vce[3]  = v(xtap{$k}.c_n) - v(xtap{$k}.e_n)
      let vce[4]  = v(sum_p) - v(xtap{$k}.eq1)
      let vce[5]  = v(sum_n) - v(xtap{$k}.eq2)
      let vce[6]  = v(sum_p) - v(xtap{$k}.eq3)
      let vce[7]  = v(sum_n) - v(xtap{$k}.eq4)
      let vce[8]  = v(xtap{$k}.a_p) - v(ctlp{$k})
      let vce[9]  = v(xtap{$k}.a_n) - v(ctln{$k})
      let vce[10] = v(out_p) - v(sum_p)
      let vce[11] = v(out_n) - v(sum_n)
      let top = vecmax(vce)
      let bottom = vecmin(vce)
      if top > $vce_hi
        set vce_hi = "$&top"
      end
      if bottom < $vce_lo
        set vce_lo = "$&bottom"
      end
      if $k = 2
        print vce
      end
    end
    destroy all
  end
end
alter vsrc_p dc = $level
alter vsrc_n dc = $level
echo "vce_max_v = $vce_hi"
echo "vce_min_v = $vce_lo"

* ----------------------------------------------------------------------
* Operating point at code 0
* ----------------------------------------------------------------------

alter vd5 dc = 0
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
op
let supply_ma = -i(vcc)*1e3
let out_cm = (v(out_p) + v(out_n))/2
let out_drop = v(vcc) - out_cm
let base_drop = v(vcc) - v(xsum.base)
let anode_drop = v(vcc) - v(xtap2.anode)
let tail_v = v(xtap2.tail)
echo "supply_ma = $&supply_ma"
echo "load_drop_v = $&out_drop"
echo "base_drop_v = $&base_drop"
echo "anode_drop_v = $&anode_drop"
echo "tail_v = $&tail_v"
.endc

.end
