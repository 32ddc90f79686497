Comparator testbench
* ----------------------------------------------------------------------
* comparator_tb.sp      Decisions at 0.5 mV and 5 mV, both swap states
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------

vcc   vcc  0 {vdd}
vdig  vdig 0 {vdig}
iib   vcc  ib 100u
vpdh  pdh  0 0
vpdhb pdhb 0 {vdd}

* ----------------------------------------------------------------------
* Inputs at vcc - 0.35 V through the summer's load impedance
* ----------------------------------------------------------------------

* Strobe k rises at 100 ns + 60 ns k; the difference changes 30 ns before.
* Differences in mV: -5 +5 -5 +0.5 -0.5, then swapped: -0.5 +0.5 -5 +5 +0.5
.param cm = {vdd - 0.35}
.param big = 2.5m
.param small = 0.25m
vcm   cm 0 {cm}
vdp   inp_src cm pwl(0 {-big} 130n {-big} 130.1n {big} 190n {big} 190.1n {-big}
+ 250n {-big} 250.1n {small} 310n {small} 310.1n {-small}
+ 430n {-small} 430.1n {small} 490n {small} 490.1n {-big}
+ 550n {-big} 550.1n {big} 610n {big} 610.1n {small})
vdn   inn_src cm pwl(0 {big} 130n {big} 130.1n {-big} 190n {-big} 190.1n {big}
+ 250n {big} 250.1n {-small} 310n {-small} 310.1n {small}
+ 430n {small} 430.1n {-small} 490n {-small} 490.1n {big}
+ 550n {big} 550.1n {-big} 610n {-big} 610.1n {-small})
rsp   inp_src in_p 300
rsn   inn_src in_n 300
csp   in_p 0 100f
csn   in_n 0 100f

* ----------------------------------------------------------------------
* Strobe and swap, 1.2 V logic through 100 ohm, 100 ps edges
* ----------------------------------------------------------------------

vclk  clk_src  0 pulse(0 {vdig} 100n 100p 100p 19.9n 60n)
rclk  clk_src  clk 100
vswap swap_src 0 pwl(0 0 370n 0 370.1n {vdig})
rswap swap_src swap 100

* ----------------------------------------------------------------------
* Comparator and its load
* ----------------------------------------------------------------------

xcmp in_p in_n swap clk q ib pdh pdhb vcc vdig 0 comparator

* logic input and wire (estimate)
cq    q 0 10f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(q) v(clk) v(xcmp.pre_a) v(xcmp.pre_b) v(xcmp.emit) i(vcc)
tran 50p 700n

* decisions 19 ns after each rising strobe, and the expected answers
let expected = vector(10)
compose expected values 0 1 0 1 0 1 0 1 0 0
let errors = 0
let worst = 0
let k = 0
while k < 10
  let tstrobe = 100n + 60n * k
  let tread = tstrobe + 19n
  meas tran level find v(q) at=$&tread
  let decision = level gt 0.5
  if decision ne expected[k]
    let errors = errors + 1
  end
  echo "decision_$&k = $&decision"
  if k gt 0
    if expected[k] ne expected[k - 1]
      meas tran tresolve when v(q)=0.6 cross=1 td=$&tstrobe
      let delay = tresolve - tstrobe
      if delay gt worst
        let worst = delay
      end
    end
  end
  let k = k + 1
end
let resolve_ns = worst * 1e9
echo "errors = $&errors"
echo "resolve_ns = $&resolve_ns"

* preamp headroom, balanced and idle, then lowest in the run (latch kickback)
let vce_a = v(xcmp.pre_a) - v(xcmp.emit)
let vce_b = v(xcmp.pre_b) - v(xcmp.emit)
meas tran vce_idle find vce_a at=95n
meas tran vce_run_min min vce_a from=50n
meas tran pre_idle find v(xcmp.pre_a) at=95n
meas tran pre_min min v(xcmp.pre_a) from=50n
let kickback_mv = (pre_idle - pre_min) * 1e3
echo "kickback_mv = $&kickback_mv"
meas tran supply avg i(vcc) from=50n to=700n
let icc_ua = -supply * 1e6
echo "icc_ua = $&icc_ua"
.endc

.end
