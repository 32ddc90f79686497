* ----------------------------------------------------------------------
* equalizer_core.sp     Five-tap equalizer, analog blocks joined
* ----------------------------------------------------------------------
*
* Code buses are sign first: c0_5 is the sign of tap 0, c0_0 its LSB.
* A positive test code (s_*) raises v(tap0_p) - v(tap0_n), as a positive
* input at the pins does.
* Wire capacitances are estimates for the schematic until the blocks are
* drawn. The summing bus and output carry theirs inside the summer.

.subckt equalizer_core in_p in_n out_p out_n iref pd_analog
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ c4_5 c4_4 c4_3 c4_2 c4_1 c4_0
+ t_5 t_4 t_3 t_2 t_1 t_0
+ s_5 s_4 s_3 s_2 s_1 s_0
+ cmp_swap cmp_clk cmp_q vcc vdig vss

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------

xbias iref pd_analog pdh pdhb ib_buf ib_st1 ib_st2 ib_st3 ib_st4
+ ib_tap0 ib_tap1 ib_tap2 ib_tap3 ib_tap4
+ ib_dac0 ib_dac1 ib_dac2 ib_dac3 ib_dac4 ib_trim ib_sum ib_cmp ib_test
+ vcc vdig vss bias

* ----------------------------------------------------------------------
* Input buffer and delay line
* ----------------------------------------------------------------------

xbuf in_p in_n tap0_p tap0_n line_p line_n ib_buf pdh pdhb vcc vss input_buffer

xline line_p line_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+ ib_st1 ib_st2 ib_st3 ib_st4 pdh pdhb vcc vss delay_line

* tap-point feeders to the taps (estimate)
cw_t0p tap0_p vss 10f
cw_t0n tap0_n vss 10f
cw_t1p tap1_p vss 10f
cw_t1n tap1_n vss 10f
cw_t2p tap2_p vss 10f
cw_t2n tap2_n vss 10f
cw_t3p tap3_p vss 10f
cw_t3n tap3_n vss 10f
cw_t4p tap4_p vss 10f
cw_t4n tap4_n vss 10f

* ----------------------------------------------------------------------
* Test DAC on the buffer's loads
* ----------------------------------------------------------------------

* Its out_p sinks from tap0_n, so a positive code raises tap 0. At 80 uA
* and code 31 it moves tap 0 by about 59 mV against the buffer's 380 ohm
* loads, close to the 62 mV peak that the rated input leaves there. At
* code 0 it stays on and draws 80 uA from each load, so the calibration
* measures the line at its working levels. The series resistors hide the
* cascodes' drain capacitance from the loads, which cost 1.7 GHz of
* last-tap bandwidth without them. They are narrow because the loads'
* pole carries the whole line, and each fF on tap 0 costs about 0.2 GHz.
xtest    test_a test_b s_5 s_4 s_3 s_2 s_1 s_0 ib_test pdh pdhb vcc vdig vss current_dac
xrtest_a test_a tap0_n vss rppd w=0.5u l=12.4u              $ 6.5 kohm, 1 V at 160 uA leaves the cascode 1.2 V
xrtest_b test_b tap0_p vss rppd w=0.5u l=12.4u

* ----------------------------------------------------------------------
* Taps and their DACs
* ----------------------------------------------------------------------

xtap0 tap0_p tap0_n ctl0_p ctl0_n sum_p sum_n ib_tap0 pdh pdhb vcc vss gilbert_tap
xtap1 tap1_p tap1_n ctl1_p ctl1_n sum_p sum_n ib_tap1 pdh pdhb vcc vss gilbert_tap
xtap2 tap2_p tap2_n ctl2_p ctl2_n sum_p sum_n ib_tap2 pdh pdhb vcc vss gilbert_tap
xtap3 tap3_p tap3_n ctl3_p ctl3_n sum_p sum_n ib_tap3 pdh pdhb vcc vss gilbert_tap
xtap4 tap4_p tap4_n ctl4_p ctl4_n sum_p sum_n ib_tap4 pdh pdhb vcc vss gilbert_tap

xdac0 ctl0_p ctl0_n c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 ib_dac0 pdh pdhb vcc vdig vss current_dac
xdac1 ctl1_p ctl1_n c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 ib_dac1 pdh pdhb vcc vdig vss current_dac
xdac2 ctl2_p ctl2_n c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 ib_dac2 pdh pdhb vcc vdig vss current_dac
xdac3 ctl3_p ctl3_n c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 ib_dac3 pdh pdhb vcc vdig vss current_dac
xdac4 ctl4_p ctl4_n c4_5 c4_4 c4_3 c4_2 c4_1 c4_0 ib_dac4 pdh pdhb vcc vdig vss current_dac

* ----------------------------------------------------------------------
* Summing node, trim and comparator
* ----------------------------------------------------------------------

xsum sum_p sum_n out_p out_n ib_sum pdh pdhb vcc vss summer

xtrim sum_p sum_n t_5 t_4 t_3 t_2 t_1 t_0 ib_trim pdh pdhb vcc vdig vss current_dac

xcmp out_p out_n cmp_swap cmp_clk cmp_q ib_cmp pdh pdhb vcc vdig vss comparator

.ends equalizer_core
