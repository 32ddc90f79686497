line_ac: input buffer and delay line, AC to every tap point and headroom
* ----------------------------------------------------------------------
* line_ac.sp            Tap-point response and headroom of the line
* ----------------------------------------------------------------------

.include circuits/delay_line.sp

* ----------------------------------------------------------------------
* Gilbert tap input stand-in
* ----------------------------------------------------------------------
.subckt tap_load in_p in_n ib vcc vss
xmref   ib  ib  vss vss sg13_hv_nmos w=10u l=1u ng=2  as=3.4p  ad=1.9p  ps=21.4u pd=10.8u
xqf_p   vcc in_p shift_p vss npn13G2
xqf_n   vcc in_n shift_n vss npn13G2
xmt_p   shift_p ib vss vss sg13_hv_nmos w=50u l=1u ng=10 as=10.5p ad=9.5p ps=62u pd=53.8u
xmt_n   shift_n ib vss vss sg13_hv_nmos w=50u l=1u ng=10 as=10.5p ad=9.5p ps=62u pd=53.8u
* estimate of the tap's level shift and input pair seen from the follower
cl_p    shift_p vss 30f
cl_n    shift_n vss 30f
.ends tap_load

* ----------------------------------------------------------------------
* Supplies, bias and control
* ----------------------------------------------------------------------
vcc     vcc   0 {vdd}
vpdh    pdh   0 0
vpdhb   pdhb  0 {vdd}

* stand-ins for the bias block's 100 uA PMOS outputs, counted in the block currents
iib0    vcc ib0 100u
iib1    vcc ib1 100u
iib2    vcc ib2 100u
iib3    vcc ib3 100u
iib4    vcc ib4 100u

* ----------------------------------------------------------------------
* Source, 50 ohm a side
* ----------------------------------------------------------------------
vcm     cm    0 {vdd-0.3}
vdiff   src_p cm dc 0 ac 0.5
esrc    src_n cm cm src_p 1
rs_p    src_p in_p 50
rs_n    src_n in_n 50

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
vmbuf   vcc vcc_buffer 0
vmline  vcc vcc_line   0
xbuf    in_p in_n tap0_p tap0_n link0_p link0_n ib0 pdh pdhb vcc_buffer 0 input_buffer
xline   link0_p link0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+       ib1 ib2 ib3 ib4 pdh pdhb vcc_line 0 delay_line

xload0  tap0_p tap0_n ibl0 vcc 0 tap_load
xload1  tap1_p tap1_n ibl1 vcc 0 tap_load
xload2  tap2_p tap2_n ibl2 vcc 0 tap_load
xload3  tap3_p tap3_n ibl3 vcc 0 tap_load
xload4  tap4_p tap4_n ibl4 vcc 0 tap_load
iibl0   vcc ibl0 100u
iibl1   vcc ibl1 100u
iibl2   vcc ibl2 100u
iibl3   vcc ibl3 100u
iibl4   vcc ibl4 100u

.control
set num_threads=1

* ----------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------
op
let vdd_op = v(vcc)
set vsupply = $&vdd_op
let drop_tap0 = vdd_op - v(tap0_p)
let drop_tap1 = vdd_op - v(tap1_p)
let drop_tap2 = vdd_op - v(tap2_p)
let drop_tap3 = vdd_op - v(tap3_p)
let drop_tap4 = vdd_op - v(tap4_p)
let drop_link0 = vdd_op - v(link0_p)
let drop_link1 = vdd_op - v(xline.link1_p)
let drop_link4 = vdd_op - v(xline.link4_p)
echo "tap0_drop_v = $&drop_tap0"
echo "tap1_drop_v = $&drop_tap1"
echo "tap2_drop_v = $&drop_tap2"
echo "tap3_drop_v = $&drop_tap3"
echo "tap4_drop_v = $&drop_tap4"
echo "out0_drop_v = $&drop_link0"
echo "out1_drop_v = $&drop_link1"
echo "out4_drop_v = $&drop_link4"
let buffer_ma = 1000*i(vmbuf) + 0.1
let line_ma = 1000*i(vmline) + 0.4
echo "buffer_ma = $&buffer_ma"
echo "line_ma = $&line_ma"

* ----------------------------------------------------------------------
* Headroom over a 200 mVppd input
* ----------------------------------------------------------------------
dc vdiff -0.1 0.1 0.01
let vce_hi = 0
let vce_lo = 10

let vce = v(tap0_n) - v(xbuf.emitter_p)
if vecmax(vce) > vce_hi
  let vce_hi = vecmax(vce)
end
if vecmin(vce) < vce_lo
  let vce_lo = vecmin(vce)
end
let vce = v(tap0_p) - v(xbuf.emitter_n)
if vecmax(vce) > vce_hi
  let vce_hi = vecmax(vce)
end
if vecmin(vce) < vce_lo
  let vce_lo = vecmin(vce)
end
let vce = v(vcc) - v(link0_p)
if vecmax(vce) > vce_hi
  let vce_hi = vecmax(vce)
end
if vecmin(vce) < vce_lo
  let vce_lo = vecmin(vce)
end
let vce = v(vcc) - v(link0_n)
if vecmax(vce) > vce_hi
  let vce_hi = vecmax(vce)
end
if vecmin(vce) < vce_lo
  let vce_lo = vecmin(vce)
end

foreach k 1 2 3 4
  let vce = v(xline.xstage{$k}.shunt_p) - v(xline.xstage{$k}.xamp.emitter_p)
  if vecmax(vce) > vce_hi
    let vce_hi = vecmax(vce)
  end
  if vecmin(vce) < vce_lo
    let vce_lo = vecmin(vce)
  end
  let vce = v(xline.xstage{$k}.shunt_n) - v(xline.xstage{$k}.xamp.emitter_n)
  if vecmax(vce) > vce_hi
    let vce_hi = vecmax(vce)
  end
  if vecmin(vce) < vce_lo
    let vce_lo = vecmin(vce)
  end
  let vce = v(tap{$k}_p) - v(xline.xstage{$k}.xamp.shunt_tail)
  if vecmax(vce) > vce_hi
    let vce_hi = vecmax(vce)
  end
  if vecmin(vce) < vce_lo
    let vce_lo = vecmin(vce)
  end
  let vce = v(tap{$k}_n) - v(xline.xstage{$k}.xamp.shunt_tail)
  if vecmax(vce) > vce_hi
    let vce_hi = vecmax(vce)
  end
  if vecmin(vce) < vce_lo
    let vce_lo = vecmin(vce)
  end
  let vce = v(xline.xstage{$k}.xamp.follower_collector) - v(xline.link{$k}_p)
  if vecmax(vce) > vce_hi
    let vce_hi = vecmax(vce)
  end
  if vecmin(vce) < vce_lo
    let vce_lo = vecmin(vce)
  end
  let vce = v(xline.xstage{$k}.xamp.follower_collector) - v(xline.link{$k}_n)
  if vecmax(vce) > vce_hi
    let vce_hi = vecmax(vce)
  end
  if vecmin(vce) < vce_lo
    let vce_lo = vecmin(vce)
  end
end

let vce = v(xline.dummy_collector) - v(xline.dummy_emitter_p)
if vecmax(vce) > vce_hi
  let vce_hi = vecmax(vce)
end
if vecmin(vce) < vce_lo
  let vce_lo = vecmin(vce)
end
let vce = v(xline.dummy_collector) - v(xline.dummy_emitter_n)
if vecmax(vce) > vce_hi
  let vce_hi = vecmax(vce)
end
if vecmin(vce) < vce_lo
  let vce_lo = vecmin(vce)
end
echo "vce_max_v = $&vce_hi"
echo "vce_min_v = $&vce_lo"

* ----------------------------------------------------------------------
* Response at each tap point
* ----------------------------------------------------------------------
ac dec 40 10meg 200g
let pin = v(in_p) - v(in_n)
let stage_in0 = v(link0_p) - v(link0_n)
let stage_in1 = v(xline.link1_p) - v(xline.link1_n)
let stage_in2 = v(xline.link2_p) - v(xline.link2_n)
let stage_in3 = v(xline.link3_p) - v(xline.link3_n)
let tap0 = v(tap0_p) - v(tap0_n)
let tap1 = v(tap1_p) - v(tap1_n)
let tap2 = v(tap2_p) - v(tap2_n)
let tap3 = v(tap3_p) - v(tap3_n)
let tap4 = v(tap4_p) - v(tap4_n)

* tap k from the pins, cumulative
foreach k 0 1 2 3 4
  let h = mag(tap{$k}/pin)
  let gain = h[40]
  let hn = h/gain
  meas ac bw when hn=0.7071 fall=1
  let bw_ghz = bw/1e9
  echo "tap{$k}_gain = $&gain"
  echo "tap{$k}_bw_ghz = $&bw_ghz"
  let peak_db = 20*log10(vecmax(hn))
  echo "tap{$k}_peaking_db = $&peak_db"
end

* stage k alone, from its input (previous follower output) to its tap point
foreach k 1 2 3 4
  let j = $k - 1
  let s = tap{$k}/stage_in{$&j}
  let sm = mag(s)
  let gain = sm[40]
  let sn = sm/gain
  meas ac bw when sn=0.7071 fall=1
  let bw_ghz = bw/1e9
  let peak_db = 20*log10(vecmax(sn))
  let d = tap{$k}/tap{$&j}
  let gd = -deriv(cph(d))/(2*pi)
  meas ac delay find gd at=1e9
  let dm = mag(d)
  let dn = dm/dm[40]
  meas ac tap_bw when dn=0.7071 fall=1
  let tap_bw_ghz = tap_bw/1e9
  let delay_ps = delay*1e12
  echo "stage{$k}_gain = $&gain"
  echo "stage{$k}_bw_ghz = $&bw_ghz"
  echo "stage{$k}_peaking_db = $&peak_db"
  echo "stage{$k}_delay_ps = $&delay_ps"
  echo "stage{$k}_tap_to_tap_bw_ghz = $&tap_bw_ghz"
end

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------
* Every ib source stops, as the bias block's do, and the input keeps its
* common mode, so any path from the pins shows as pin current.
alter vpdh dc = $vsupply
alter vpdhb dc = 0
alter iib0 dc = 0
alter iib1 dc = 0
alter iib2 dc = 0
alter iib3 dc = 0
alter iib4 dc = 0
alter iibl0 dc = 0
alter iibl1 dc = 0
alter iibl2 dc = 0
alter iibl3 dc = 0
alter iibl4 dc = 0
op
let pd_supply_ua = 1e6*(i(vmbuf) + i(vmline))
let pd_pin_ua = 1e6*abs(i(vcm))
let vbe_pd = abs(v(in_p) - v(xbuf.emitter_p))
let vbe = abs(v(tap0_p) - v(link0_p))
if vbe > vbe_pd
  let vbe_pd = vbe
end
let stage_base1 = v(link0_p)
let stage_base2 = v(xline.link1_p)
let stage_base3 = v(xline.link2_p)
let stage_base4 = v(xline.link3_p)
foreach k 1 2 3 4
  let vbe = abs(stage_base{$k} - v(xline.xstage{$k}.xamp.emitter_p))
  if vbe > vbe_pd
    let vbe_pd = vbe
  end
  let vbe = abs(v(xline.xstage{$k}.shunt_p) - v(xline.xstage{$k}.xamp.shunt_tail))
  if vbe > vbe_pd
    let vbe_pd = vbe
  end
  let vbe = abs(v(tap{$k}_p) - v(xline.link{$k}_p))
  if vbe > vbe_pd
    let vbe_pd = vbe
  end
end
let vbe = abs(v(xline.link4_p) - v(xline.dummy_emitter_p))
if vbe > vbe_pd
  let vbe_pd = vbe
end
echo "pd_supply_ua = $&pd_supply_ua"
echo "pd_pin_ua = $&pd_pin_ua"
echo "pd_vbe_max_v = $&vbe_pd"
.endc
.end
