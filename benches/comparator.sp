comparator: decisions at 0.5 mV and 5 mV in both swap states, bias from the bias block
* ----------------------------------------------------------------------
* comparator.sp         Comparator decisions at the logic's timing
* ----------------------------------------------------------------------

.include benches/limamp_load.sp

* ----------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------

vvcc   vcc   0 {vdd}
vvdig  vdig  0 {vdig}
vbench bench 0 {vdd}
iiref  bench iref 100u
vpd    pd    0 0

* Outputs that feed other blocks in the core sink into vss here.
xbias iref pd pdh pdhb 0 0 0 0 0
+ 0 0 0 0 0
+ 0 0 0 0 0 0 0 ib_cmp 0
+ vcc vdig 0 bias

* ----------------------------------------------------------------------
* Inputs at the summer's output level and impedance
* ----------------------------------------------------------------------

* Strobe k rises at 100 ns + 60 ns k and the difference changes one clock
* period before it, as the logic sets a trial code. Differences in mV:
* -5 +5 -5 +0.5 -0.5, then swapped: -0.5 +0.5 -5 +5 +0.5
.param cm = {vdd - 0.35}
.param big = 2.5m
.param small = 0.25m
vcm   cm 0 {cm}
vdp   inp_src cm pwl(0 {-big} 140n {-big} 140.1n {big} 200n {big} 200.1n {-big}
+ 260n {-big} 260.1n {small} 320n {small} 320.1n {-small}
+ 440n {-small} 440.1n {small} 500n {small} 500.1n {-big}
+ 560n {-big} 560.1n {big} 620n {big} 620.1n {small})
vdn   inn_src cm pwl(0 {big} 140n {big} 140.1n {-big} 200n {-big} 200.1n {big}
+ 260n {big} 260.1n {-small} 320n {-small} 320.1n {small}
+ 440n {small} 440.1n {-small} 500n {-small} 500.1n {big}
+ 560n {big} 560.1n {-big} 620n {-big} 620.1n {-small})
rsp   inp_src in_p 50
rsn   inn_src in_n 50
vload vload 0 {vdd}
xload in_p in_n vload 0 limamp_load

* ----------------------------------------------------------------------
* Strobe and swap from the logic, 100 ps edges through 100 ohm
* ----------------------------------------------------------------------

vclk  clk_src  0 pulse(0 {vdig} 100n 100p 100p 19.9n 60n)
rclk  clk_src  clk 100
vswap swap_src 0 pwl(0 0 380n 0 380.1n {vdig})
rswap swap_src swap 100

* ----------------------------------------------------------------------
* Comparator and the logic input it drives
* ----------------------------------------------------------------------

xcmp in_p in_n swap clk q ib_cmp pdh pdhb vcc vdig 0 comparator

* logic input and wire (estimate)
cq    q 0 10f

.control
save v(q) v(xcmp.pre_a) v(xcmp.emit)
tran 50p 700n 0 1n

* decisions just before each strobe falls, and the expected answers
let expected = vector(10)
compose expected values 0 1 0 1 0 1 0 1 0 0
let errors = 0
let worst = 0
let previous = 0
let k = 0
while k < 10
  let tstrobe = 100n + 60n * k
  let tread = tstrobe + 19.9n
  meas tran level find v(q) at=$&tread
  let decision = level gt 0.5
  if decision ne expected[k]
    let errors = errors + 1
  end
  echo "decision_$&k = $&decision"

* resolve time of every decision that moved the output
  if k gt 0
    if decision ne previous
      meas tran tresolve when v(q)=0.6 cross=1 td=$&tstrobe
      let delay = tresolve - tstrobe
      if delay gt worst
        let worst = delay
      end
    end
  end
  let previous = decision
  let k = k + 1
end
let resolve_ns = worst * 1e9
echo "errors = $&errors"
echo "resolve_ns = $&resolve_ns"

* preamp headroom, balanced and idle, then lowest in the run (latch kickback)
let vce_a = v(xcmp.pre_a) - v(xcmp.emit)
meas tran vce_idle find vce_a at=95n
meas tran vce_run_min min vce_a from=50n
meas tran pre_idle find v(xcmp.pre_a) at=95n
meas tran pre_min min v(xcmp.pre_a) from=50n
let kickback_mv = (pre_idle - pre_min) * 1e3
echo "vce_idle_v = $&vce_idle"
echo "vce_min_v = $&vce_run_min"
echo "kickback_mv = $&kickback_mv"
.endc

.end
