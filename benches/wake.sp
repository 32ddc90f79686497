wake: power-down release to trimmed output, logic in d_cosim
* ----------------------------------------------------------------------
* wake.sp               Wake-up and trim of the whole circuit
* ----------------------------------------------------------------------

.include circuits/equalizer_core.sp
.include benches/limamp_load.sp

* supplies and bench reference
vvcc   vcc   0 {vdd}
vvdig  vdig  0 {vdig}
vbench bench 0 {vdd}
iiref  bench iref 100u

* quiet driver, 50 ohm a side
vsrc_p src_p 0 dc {vdd-0.3}
vsrc_n src_n 0 dc {vdd-0.3}
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* known output imbalance: 20 kohm on out_p pulls about 150 uA through its
* load, which the trim must null
vload    vload 0 {vdd}
xload    out_p out_n vload 0 limamp_load
rimbal   out_p 0 20k

* ----------------------------------------------------------------------
* Logic inputs: 50 MHz clock, reset, pd with a pulse in the first search
* ----------------------------------------------------------------------

* The clock is made in the event domain, because the logic is its only
* load and analog edges would cost the transient small steps every cycle.
vosc  osc 0 1
aclk  osc d_clk clock
vrst  rst_src 0 pwl(0 0 3n 0 3.1n {vdig})
rrst  rst_src rst_n 100
* released at 20 ns, pulsed at 800 ns for 40 ns, released for good at 840 ns
vpd   pd_src 0 pwl(0 {vdig} 20n {vdig} 20.1n 0 800n 0 800.1n {vdig} 840n {vdig} 840.1n 0)
rpd   pd_src pd 100
vhi   hi 0 {vdig}
vlo   lo 0 0

.model clock     d_osc cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p
.model to_logic  adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdig} t_rise=100p t_fall=100p
.model logic     d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/equalizer_control.vvp"]

* tap codes 29 -9 -30 -13 29 (sign first), as in tests/cases/notch_codes.txt
ain [rst_n pd cmp_q
+ lo hi hi hi lo hi  hi lo hi lo lo hi  hi hi hi hi hi lo  hi lo hi hi lo hi  lo hi hi hi lo hi]
+ [d_rst_n d_pd d_cmp
+ k0_5 k0_4 k0_3 k0_2 k0_1 k0_0 k1_5 k1_4 k1_3 k1_2 k1_1 k1_0 k2_5 k2_4 k2_3 k2_2 k2_1 k2_0
+ k3_5 k3_4 k3_3 k3_2 k3_1 k3_0 k4_5 k4_4 k4_3 k4_2 k4_1 k4_0] to_logic

* calibration start, tap and state held low
acal [lo lo lo lo lo lo lo lo]
+ [d_start d_tap_2 d_tap_1 d_tap_0 d_state_3 d_state_2 d_state_1 d_state_0] to_logic

alogic [d_clk d_rst_n d_pd d_cmp
+ k0_5 k0_4 k0_3 k0_2 k0_1 k0_0 k1_5 k1_4 k1_3 k1_2 k1_1 k1_0 k2_5 k2_4 k2_3 k2_2 k2_1 k2_0
+ k3_5 k3_4 k3_3 k3_2 k3_1 k3_0 k4_5 k4_4 k4_3 k4_2 k4_1 k4_0
+ d_start d_tap_2 d_tap_1 d_tap_0 d_state_3 d_state_2 d_state_1 d_state_0]
+ [d0_5 d0_4 d0_3 d0_2 d0_1 d0_0 d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0
+ dt_5 dt_4 dt_3 dt_2 dt_1 dt_0 d_swap d_strobe d_pd_analog d_ready dk_5 dk_4 dk_3 dk_2 dk_1 dk_0
+ d_busy dr_15 dr_14 dr_13 dr_12 dr_11 dr_10 dr_9 dr_8 dr_7 dr_6 dr_5 dr_4 dr_3 dr_2 dr_1 dr_0
+ ds_5 ds_4 ds_3 ds_2 ds_1 ds_0] logic

aout [d0_5 d0_4 d0_3 d0_2 d0_1 d0_0 d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0
+ dt_5 dt_4 dt_3 dt_2 dt_1 dt_0 d_swap d_strobe d_pd_analog d_ready]
+ [c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0
+ t_5 t_4 t_3 t_2 t_1 t_0 swap strobe pd_analog ready] to_analog

* test DAC code, for the core's s_5 to s_0
atest [ds_5 ds_4 ds_3 ds_2 ds_1 ds_0] [s_5 s_4 s_3 s_2 s_1 s_0] to_analog

* ----------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------

xcore in_p in_n out_p out_n iref pd_analog
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ c4_5 c4_4 c4_3 c4_2 c4_1 c4_0
+ t_5 t_4 t_3 t_2 t_1 t_0
+ s_5 s_4 s_3 s_2 s_1 s_0
+ swap strobe cmp_q vcc vdig 0 equalizer_core

* ----------------------------------------------------------------------
* Transient from power-down
* ----------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames

* XSPICE cuts trtol to 1 when A devices are present. The analog core
* keeps ngspice's default of 7, as in the benches without logic.
set xtrtol=7

save vvcc#branch out_p out_n ready pd
tran 200p 2.7u 0 0.5n
let i_vcc = vvcc#branch
let v_out = v(out_p) - v(out_n)
let v_ready = v(ready)
let v_pd = v(pd)
wrdata wake.dat i_vcc v_out v_ready v_pd
.endc
.end
