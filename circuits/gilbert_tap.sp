* ----------------------------------------------------------------------
* gilbert_tap.sp        Gilbert-cell signed tap weight
* ----------------------------------------------------------------------
*
* The DAC sinks I0(1+w) at ctl_p and I0(1-w) at ctl_n. The larger current
* lowers its own diode emitter, so the quad devices based on the other
* control line take the larger share. Every quad device and every diode
* is six separate instances, and the diodes carry the same I*R (1.5 VT at
* zero weight) as the quad degeneration. The degeneration divides the
* small-signal weight error at code 0 by about (1 + IR/VT)^2, but it also
* bends the small-signal weight to w/(1 + (IR/VT)(1 - w^2)).
*
* The same degeneration makes the quad's split depend on its current, so
* a signal current m times the pair's standing current moves the weight
* by about a*m^2 (a = 2IR/VT), up at middle codes and down at full code.
* The pair therefore runs 3.5 mA a side, the input buffer's gain of 0.62
* keeps m small, and the degeneration is 1.5 VT, which holds that error
* near 1 % at 200 mVppd on the pins (2.5 mA a side left 25.0 dB of notch
* at typical, against 28.9 dB here). Six instances a device win back the feedthrough that
* 1.5 VT gives away. The summer bleeds the extra DC at the summing node.

.subckt gilbert_tap in_p in_n ctl_p ctl_n out_p out_n ib pdh pdhb vcc vss

* ----------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------

Mstack ib   ib   gate vss sg13_hv_nmos w=6u l=0.5u m=4  as=2.04p ad=2.04p ps=12.68u pd=12.68u $ density of the mirror, so the cascode gate sits one low VGS up
Mbias  gate gate vss  vss sg13_hv_nmos w=6u l=0.5u m=4  as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 4 units of 25 uA take the 100 uA of ib
Mpdib  ib   pdh  vss  vss sg13_hv_nmos w=1u l=0.5u      as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ bias lines to vss in power-down
Mpd    gate pdh  vss  vss sg13_hv_nmos w=1u l=0.5u      as=0.34p ad=0.34p ps=2.68u  pd=2.68u
Mtail  tail gate vss  vss sg13_hv_nmos w=6u l=0.5u m=280 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 7 mA, 0.14 V above VDSAT when slow and cold

* the cascodes hide the sink drains from the level-shift nodes
Msink_p  sk_p gate vss  vss sg13_hv_nmos w=6u  l=0.5u m=20 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.5 mA follower and level shift
Msink_n  sk_n gate vss  vss sg13_hv_nmos w=6u  l=0.5u m=20 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Mcasc_p  b_p  ib   sk_p vss sg13_hv_nmos w=10u l=0.5u m=4  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u $ 0.40 V above VDSAT when slow and cold
Mcasc_n  b_n  ib   sk_n vss sg13_hv_nmos w=10u l=0.5u m=4  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

* ----------------------------------------------------------------------
* Followers and level shift
* ----------------------------------------------------------------------

Xfol_p vcc in_p fe_p vss npn13G2                                 $ one instance, 0.5 mA
Xfol_n vcc in_n fe_n vss npn13G2
Rshift_p fe_p b_p vss rppd w=1u l=2.59u                          $ 740 ohm, 0.37 V shift leaves the tail its headroom
Rshift_n fe_n b_n vss rppd w=1u l=2.59u
Cshift_p fe_p b_p cap_cmim w=25.82u l=25.82u                     $ 1 pF, 30 times the base node, so the shift stays flat
Cshift_n fe_n b_n cap_cmim w=25.82u l=25.82u

* ----------------------------------------------------------------------
* Degenerated input pair
* ----------------------------------------------------------------------

Xin_p1 c_p b_p e_p vss npn13G2                                   $ three instances a side, 1.17 mA each
Xin_p2 c_p b_p e_p vss npn13G2
Xin_p3 c_p b_p e_p vss npn13G2
Xin_n1 c_n b_n e_n vss npn13G2
Xin_n2 c_n b_n e_n vss npn13G2
Xin_n3 c_n b_n e_n vss npn13G2
Rdegen_p e_p tail vss rppd w=8u l=1.381u                         $ 53.6 ohm, with re the 61 ohm that sets the signal current
Rdegen_n e_n tail vss rppd w=8u l=1.381u

* ----------------------------------------------------------------------
* Quad
* ----------------------------------------------------------------------

* positive weight: q2 and q3 (based on ctl_n) carry the signal
Xq1a out_p ctl_p eq1 vss npn13G2
Xq1b out_p ctl_p eq1 vss npn13G2
Xq1c out_p ctl_p eq1 vss npn13G2
Xq1d out_p ctl_p eq1 vss npn13G2
Xq1e out_p ctl_p eq1 vss npn13G2
Xq1f out_p ctl_p eq1 vss npn13G2
Xq2a out_n ctl_n eq2 vss npn13G2
Xq2b out_n ctl_n eq2 vss npn13G2
Xq2c out_n ctl_n eq2 vss npn13G2
Xq2d out_n ctl_n eq2 vss npn13G2
Xq2e out_n ctl_n eq2 vss npn13G2
Xq2f out_n ctl_n eq2 vss npn13G2
Xq3a out_p ctl_n eq3 vss npn13G2
Xq3b out_p ctl_n eq3 vss npn13G2
Xq3c out_p ctl_n eq3 vss npn13G2
Xq3d out_p ctl_n eq3 vss npn13G2
Xq3e out_p ctl_n eq3 vss npn13G2
Xq3f out_p ctl_n eq3 vss npn13G2
Xq4a out_n ctl_p eq4 vss npn13G2
Xq4b out_n ctl_p eq4 vss npn13G2
Xq4c out_n ctl_p eq4 vss npn13G2
Xq4d out_n ctl_p eq4 vss npn13G2
Xq4e out_n ctl_p eq4 vss npn13G2
Xq4f out_n ctl_p eq4 vss npn13G2
Rquad1 eq1 c_p vss rppd w=12u l=0.756u                           $ 22.2 ohm, 1.5 VT at 1.75 mA
Rquad2 eq2 c_p vss rppd w=12u l=0.756u
Rquad3 eq3 c_n vss rppd w=12u l=0.756u
Rquad4 eq4 c_n vss rppd w=12u l=0.756u

* ----------------------------------------------------------------------
* Control diodes
* ----------------------------------------------------------------------

Ranode vcc anode vss rppd w=1u l=3.6u                            $ 1 kohm, 0.2 V at 2*I0 keeps the off quad device above 0.55 V
Rdiode_p anode a_p vss rppd w=4u l=5.71u                         $ 388 ohm, 1.5 VT at I0
Rdiode_n anode a_n vss rppd w=4u l=5.71u
Xd_p1 a_p a_p ctl_p vss npn13G2
Xd_p2 a_p a_p ctl_p vss npn13G2
Xd_p3 a_p a_p ctl_p vss npn13G2
Xd_p4 a_p a_p ctl_p vss npn13G2
Xd_p5 a_p a_p ctl_p vss npn13G2
Xd_p6 a_p a_p ctl_p vss npn13G2
Xd_n1 a_n a_n ctl_n vss npn13G2
Xd_n2 a_n a_n ctl_n vss npn13G2
Xd_n3 a_n a_n ctl_n vss npn13G2
Xd_n4 a_n a_n ctl_n vss npn13G2
Xd_n5 a_n a_n ctl_n vss npn13G2
Xd_n6 a_n a_n ctl_n vss npn13G2
Cctl_p ctl_p vcc cap_cmim w=18.26u l=18.26u                      $ 500 fF, quad bases at AC ground
Cctl_n ctl_n vcc cap_cmim w=18.26u l=18.26u

* ----------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------

* off in operation (gate at vcc), each ties a base to its own emitter node
Mclamp_fol_p in_p  pdhb fe_p vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, no DC path
Mclamp_fol_n in_n  pdhb fe_n vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Mclamp_in_p  b_p   pdhb e_p  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Mclamp_in_n  b_n   pdhb e_n  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Mclamp_d_p   anode pdhb ctl_p vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Mclamp_d_n   anode pdhb ctl_n vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Mclamp_q_p   ctl_p pdhb c_p  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Mclamp_q_n   ctl_n pdhb c_n  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------
* Wire loads (estimates)
* ----------------------------------------------------------------------

Cwire_c_p c_p vss 5f                                             $ estimate, pair collector to quad
Cwire_c_n c_n vss 5f                                             $ estimate
Cwire_b_p b_p vss 3f                                             $ estimate
Cwire_b_n b_n vss 3f                                             $ estimate

.ends gilbert_tap
