Bias block testbench
* ----------------------------------------------------------------------
* bias_tb.sp            Bias settling and power-down current
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Block input replica: diode, a 20x tail and the block's own pd switch
* ----------------------------------------------------------------------

.subckt block_load ib pdh vcc vss
xdiode ib   ib  vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xtail  vcc  ib  vss vss sg13_hv_nmos w=10u l=2u m=20 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xoff   ib   pdh vss vss sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends block_load

* ----------------------------------------------------------------------
* Supplies, reference and pd
* ----------------------------------------------------------------------

vcc      vcc      0 {vdd}
vdig     vdig     0 {vdig}
vref_sup ref_sup  0 {vdd}
iref     ref_sup  iref 100u

* pd released at 200 ns through 1 kohm with 100 ps edges
vpd      pd_src   0 pwl(0 {vdig} 200n {vdig} 200.1n 0)
rpd      pd_src   pd 1k

* ----------------------------------------------------------------------
* Bias block with its loads, each through an ammeter
* ----------------------------------------------------------------------

xbias iref pd pdh pdhb ib_buf ib_st1 ib_st2 ib_st3 ib_st4
+ ib_tap0 ib_tap1 ib_tap2 ib_tap3 ib_tap4 ib_dac0 ib_dac1 ib_dac2 ib_dac3 ib_dac4
+ ib_trim ib_sum ib_cmp vcc vdig 0 bias

vm_buf  ib_buf  l_buf  0
vm_st1  ib_st1  l_st1  0
vm_st2  ib_st2  l_st2  0
vm_st3  ib_st3  l_st3  0
vm_st4  ib_st4  l_st4  0
vm_tap0 ib_tap0 l_tap0 0
vm_tap1 ib_tap1 l_tap1 0
vm_tap2 ib_tap2 l_tap2 0
vm_tap3 ib_tap3 l_tap3 0
vm_tap4 ib_tap4 l_tap4 0
vm_dac0 ib_dac0 l_dac0 0
vm_dac1 ib_dac1 l_dac1 0
vm_dac2 ib_dac2 l_dac2 0
vm_dac3 ib_dac3 l_dac3 0
vm_dac4 ib_dac4 l_dac4 0
vm_trim ib_trim l_trim 0
vm_cmp  ib_cmp  l_cmp  0

xl_buf  l_buf  pdh vcc 0 block_load
xl_st1  l_st1  pdh vcc 0 block_load
xl_st2  l_st2  pdh vcc 0 block_load
xl_st3  l_st3  pdh vcc 0 block_load
xl_st4  l_st4  pdh vcc 0 block_load
xl_tap0 l_tap0 pdh vcc 0 block_load
xl_tap1 l_tap1 pdh vcc 0 block_load
xl_tap2 l_tap2 pdh vcc 0 block_load
xl_tap3 l_tap3 pdh vcc 0 block_load
xl_tap4 l_tap4 pdh vcc 0 block_load
xl_dac0 l_dac0 pdh vcc 0 block_load
xl_dac1 l_dac1 pdh vcc 0 block_load
xl_dac2 l_dac2 pdh vcc 0 block_load
xl_dac3 l_dac3 pdh vcc 0 block_load
xl_dac4 l_dac4 pdh vcc 0 block_load
xl_trim l_trim pdh vcc 0 block_load
xl_cmp  l_cmp  pdh vcc 0 block_load

* ib_sum is held at vcc - 0.5 V, the top of its compliance range
vm_sum  ib_sum  0 {vdd - 0.5}

* pdh and pdhb fan out across the macro (estimate)
cpdh    pdh  0 1p
cpdhb   pdhb 0 1p

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vcc) i(vdig) i(vm_buf) i(vm_st1) i(vm_st2) i(vm_st3) i(vm_st4)
+ i(vm_tap0) i(vm_tap1) i(vm_tap2) i(vm_tap3) i(vm_tap4)
+ i(vm_dac0) i(vm_dac1) i(vm_dac2) i(vm_dac3) i(vm_dac4)
+ i(vm_trim) i(vm_cmp) i(vm_sum) v(pdh) v(pdhb)
tran 0.2n 1.5u

* power-down current from vcc and vdig, taken before the release
let supply = -i(vcc) - i(vdig)
meas tran pd_avg avg supply from=100n to=190n
let pd_current_ua = pd_avg * 1e6
echo "pd_current_ua = $&pd_current_ua"

* last entry into a 1 % band about the value at the end of the run
let worst = 0
foreach out vm_buf vm_st1 vm_st2 vm_st3 vm_st4 vm_tap0 vm_tap1 vm_tap2 vm_tap3 vm_tap4 vm_dac0 vm_dac1 vm_dac2 vm_dac3 vm_dac4 vm_trim vm_cmp vm_sum
  let cur = abs(i($out))
  meas tran final find cur at=1.49u
  let error = abs(cur / final - 1)
  meas tran settled when error=0.01 fall=last
  if settled gt worst
    let worst = settled
  end
end
let settle_ns = (worst - 200n) * 1e9
echo "settle_ns = $&settle_ns"

meas tran buf_a  find i(vm_buf)  at=1.49u
meas tran trim_a find i(vm_trim) at=1.49u
meas tran sum_a  find i(vm_sum)  at=1.49u
meas tran cmp_a  find i(vm_cmp)  at=1.49u
let ib_buf_ua  = buf_a * 1e6
let ib_trim_ua = trim_a * 1e6
let ib_sum_ua  = sum_a * 1e6
let ib_cmp_ua  = cmp_a * 1e6
echo "ib_buf_ua = $&ib_buf_ua"
echo "ib_trim_ua = $&ib_trim_ua"
echo "ib_sum_ua = $&ib_sum_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
.endc

.end
