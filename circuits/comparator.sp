* ----------------------------------------------------------------------
* comparator.sp         Swapped-input npn preamplifier and clocked latch
* ----------------------------------------------------------------------

.subckt comparator in_p in_n swap clk q ib pdh pdhb vcc vdig vss

* ----------------------------------------------------------------------
* Level shifters, 1.2 V to 3.3 V
* ----------------------------------------------------------------------

* swap
xsw_inv_n   swap_b  swap    vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum, static
xsw_inv_p   swap_b  swap    vdig vdig sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2x for hole mobility
xsw_n1      swap_hb swap    vss  vss  sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 110 uA at ss, 1.08 V gate
xsw_n2      swap_h  swap_b  vss  vss  sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ same as xsw_n1
xsw_p1      swap_hb swap_h  vcc  vcc  sg13_hv_pmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak, long, loses to xsw_n1
xsw_p2      swap_h  swap_hb vcc  vcc  sg13_hv_pmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ same as xsw_p1

* clock
xck_inv_n   clk_b   clk     vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum
xck_inv_p   clk_b   clk     vdig vdig sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2x for hole mobility
xck_n1      ck_a    clk     vss  vss  sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 110 uA at ss, 1.08 V gate
xck_n2      ck_b    clk_b   vss  vss  sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ same as xck_n1
xck_p1      ck_a    ck_b    vcc  vcc  sg13_hv_pmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak, long, loses to xck_n1
xck_p2      ck_b    ck_a    vcc  vcc  sg13_hv_pmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ same as xck_p1
xck_drv1_n  ck_c    ck_b    vss  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ first buffer, light load on ck_b
xck_drv1_p  ck_c    ck_b    vcc  vcc  sg13_hv_pmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2x the nmos
xck_drv2_n  clk_h   ck_c    vss  vss  sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ drives the latch tail and resets
xck_drv2_p  clk_h   ck_c    vcc  vcc  sg13_hv_pmos w=8u   l=0.45u as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ 2x the nmos

* ----------------------------------------------------------------------
* Input swap
* ----------------------------------------------------------------------

* Inputs sit near vcc - 0.35 V, so only a pmos with its gate at vss turns on.
xswap_pa    base_a swap_h  in_p vcc sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 1 kohm, base current is 0.1 uA
xswap_nb    base_b swap_h  in_n vcc sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ same as xswap_pa
xswap_pb    base_b swap_hb in_p vcc sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ same as xswap_pa
xswap_na    base_a swap_hb in_n vcc sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ same as xswap_pa

* ----------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------

* one-emitter devices, four a side, each draws its own mismatch
xqa1  pre_a base_a emit vss npn13G2    $ 25 uA each, 100 uA a side
xqa2  pre_a base_a emit vss npn13G2    $ 25 uA
xqa3  pre_a base_a emit vss npn13G2    $ 25 uA
xqa4  pre_a base_a emit vss npn13G2    $ 25 uA
xqb1  pre_b base_b emit vss npn13G2    $ 25 uA
xqb2  pre_b base_b emit vss npn13G2    $ 25 uA
xqb3  pre_b base_b emit vss npn13G2    $ 25 uA
xqb4  pre_b base_b emit vss npn13G2    $ 25 uA

* 0.15 V drop keeps VCE above 0.55 V with an input 0.2 V below vcc
xload_a  vcc pre_a vss rppd w=1u l=5u    $ 1.5 kohm, gain of 6
xload_b  vcc pre_b vss rppd w=1u l=5u    $ same as xload_a

xib_diode ib   ib   vss vss sg13_hv_nmos w=10u l=2u     as=3.4p ad=3.4p ps=20.7u pd=20.7u   $ takes the 100 uA from bias
xtail     emit ib   vss vss sg13_hv_nmos w=10u l=2u m=2 as=3.4p ad=3.4p ps=20.7u pd=20.7u   $ 2:1, 200 uA

* power-down: tail off, VBE held at zero
xib_off   ib     pdh  vss  vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pulls the gate line to vss
xvbe_a    base_a pdhb emit vcc sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ no current to carry
xvbe_b    base_b pdhb emit vcc sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ no current to carry

* ----------------------------------------------------------------------
* Clocked latch, 3.3 V
* ----------------------------------------------------------------------

* pre_a below pre_b (in_p above in_n) lets sa_b fall
xsa_tail  sa_s  clk_h vss  vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ strong tail for fast regeneration
xsa_in_a  sa_xa pre_a sa_s vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ input pair
xsa_in_b  sa_xb pre_b sa_s vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ same as xsa_in_a
xsa_n_a   sa_a  sa_b  sa_xa vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cross-coupled nmos
xsa_n_b   sa_b  sa_a  sa_xb vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xsa_n_a
xsa_p_a   sa_a  sa_b  vcc  vcc sg13_hv_pmos w=2u l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ cross-coupled pmos
xsa_p_b   sa_b  sa_a  vcc  vcc sg13_hv_pmos w=2u l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ same as xsa_p_a
xsa_r_a   sa_a  clk_h vcc  vcc sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ reset while clk is low
xsa_r_b   sa_b  clk_h vcc  vcc sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same as xsa_r_a
xsa_r_xa  sa_xa clk_h vcc  vcc sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ clears the memory of the last decision
xsa_r_xb  sa_xb clk_h vcc  vcc sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same as xsa_r_xa

* ----------------------------------------------------------------------
* Output latch, 1.2 V
* ----------------------------------------------------------------------

* set and reset pulses, high only for the side that falls
xset_n    set_h   sa_b    vss  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ light load on the latch
xset_p    set_h   sa_b    vcc  vcc  sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matched to xrst_p
xrst_n    reset_h sa_a    vss  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same as xset_n
xrst_p    reset_h sa_a    vcc  vcc  sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same as xset_p

* thick-oxide pull-downs take the 3.3 V gates and write the 1.2 V latch
xwr_set   hold_b  set_h   vss  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 10x the latch pmos
xwr_rst   hold    reset_h vss  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same as xwr_set

xhold_n1  hold    hold_b  vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u     $ keeper
xhold_p1  hold    hold_b  vdig vdig sg13_lv_pmos w=0.3u l=0.5u  as=0.1p ad=0.1p ps=1.28u pd=1.28u     $ weak, long keeper
xhold_n2  hold_b  hold    vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u     $ keeper
xhold_p2  hold_b  hold    vdig vdig sg13_lv_pmos w=0.3u l=0.5u  as=0.1p ad=0.1p ps=1.28u pd=1.28u     $ weak, long keeper

xout_n    q       hold_b  vss  vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ drives the logic input and wire
xout_p    q       hold_b  vdig vdig sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ 2x the nmos

.ends comparator
