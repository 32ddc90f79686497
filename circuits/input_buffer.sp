* ----------------------------------------------------------------------
* input_buffer.sp       Terminated input pair and tap 0 driver
* ----------------------------------------------------------------------

.subckt input_buffer in_p in_n tap_p tap_n out_p out_n ib pdh pdhb vcc vss

* termination
xrt_p     in_p termination vss rppd w=5u l=0.71u          $ 50 ohm
xrt_n     in_n termination vss rppd w=5u l=0.71u
xct       termination vss cap_cmim w=26u l=26u            $ 1 pF, common-mode return at the pins

* bias mirror reference
xmref     ib   ib   vss  vss  sg13_hv_nmos w=10u  l=1u ng=2  as=3.4p  ad=1.9p  ps=21.4u pd=10.8u   $ 100 uA, 5 um fingers shared by every tail
xmoff     ib   pdh  vss  vss  sg13_hv_nmos w=1u   l=0.45u    as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ gate line to vss in power-down

* input pair
xqipa     tap_n in_p emitter_p vss npn13G2                $ 2 x 0.5 mA a side, like the stages
xqipb     tap_n in_p emitter_p vss npn13G2
xqina     tap_p in_n emitter_n vss npn13G2
xqinb     tap_p in_n emitter_n vss npn13G2
xre_p     emitter_p pair_tail vss rppd w=1u l=1.89u       $ RE/2 560 ohm, gain 0.62: 200 mVppd at the pins stays in the taps' linear range
xre_n     emitter_n pair_tail vss rppd w=1u l=1.89u
xce       emitter_p emitter_n cap_cmim w=1.5u l=1.5u      $ CE 3.4 fF, same 40 GHz zero with the larger RE
xmtail    pair_tail ib vss vss sg13_hv_nmos w=200u l=1u ng=40 as=39.5p ad=38p ps=226u pd=215u     $ 2 mA

* loads
xrl_p     vcc  tap_p  vss  rppd w=1u l=1.21u              $ 380 ohm, input pair VCE stays above 0.55 V hot
xrl_n     vcc  tap_n  vss  rppd w=1u l=1.21u

* followers
* Collectors go straight to vcc because VCE is only Do + VBE here.
xqfpa     vcc  tap_p out_p vss npn13G2                    $ 2 x 0.5 mA a side, drives stage 1
xqfpb     vcc  tap_p out_p vss npn13G2
xqfna     vcc  tap_n out_n vss npn13G2
xqfnb     vcc  tap_n out_n vss npn13G2
xmtailf_p out_p ib vss vss sg13_hv_nmos w=100u l=1u ng=20 as=20.5p ad=19p ps=118u pd=108u      $ 1 mA
xmtailf_n out_n ib vss vss sg13_hv_nmos w=100u l=1u ng=20 as=20.5p ad=19p ps=118u pd=108u

* power-down VBE clamps
* The input pair's bases are the pins, so its emitters are tied to the pins
* instead of pulling the bases anywhere.
xswi_p    in_p    pdhb emitter_p  vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, little pin capacitance
xswi_n    in_n    pdhb emitter_n  vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswf_p    tap_p   pdhb out_p      vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswf_n    tap_n   pdhb out_n      vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load estimates
cw_in_p    in_p    vss 10f                               $ estimate, pad to pair routing
cw_in_n    in_n    vss 10f
cw_tap_p   tap_p   vss 5f                               $ estimate, load to follower and tap
cw_tap_n   tap_n   vss 5f
cw_out_p   out_p   vss 5f                               $ estimate, run to stage 1
cw_out_n   out_n   vss 5f
.ends input_buffer
