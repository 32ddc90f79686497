* ----------------------------------------------------------------------
* delay_stage.sp        Cherry-Hooper active delay stage
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Amplifier without its shunt feedback network
* ----------------------------------------------------------------------
.subckt delay_stage_amp in_p in_n tap_p tap_n shunt_p shunt_n out_p out_n
+ ib pdh pdhb vcc vss

* bias mirror reference
* The tails have 20 um fingers against the reference's 5 um, so they
* carry about 2 % under the 20:1 ratio at 27 C and 4 % under at -20 C.
xmref     ib   ib   vss  vss  sg13_hv_nmos w=10u  l=1u ng=2  as=3.4p  ad=1.9p  ps=21.4u pd=10.8u   $ 100 uA, 5 um fingers
xmoff     ib   pdh  vss  vss  sg13_hv_nmos w=1u   l=0.45u    as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ gate line to vss in power-down

* series-feedback pair
* RE is split around a single tail so that the tail's drain capacitance
* sits on a common-mode node and never loads the differential emitters.
* CE is held at the smallest MIM. Its zero lies near 120 GHz, so it adds
* no bandwidth and costs about 1 ps of delay; a larger CE peaks the stage.
xq1pa     shunt_p in_p emitter_p vss npn13G2              $ 2 x 0.5 mA a side, 1/gm small against RE/2
xq1pb     shunt_p in_p emitter_p vss npn13G2
xq1na     shunt_n in_n emitter_n vss npn13G2
xq1nb     shunt_n in_n emitter_n vss npn13G2
xre_p     emitter_p series_tail vss rppd w=1u l=0.81u     $ RE/2 275 ohm, sets the stage gain with RF
xre_n     emitter_n series_tail vss rppd w=1u l=0.81u
xce       emitter_p emitter_n cap_cmim w=1.2u l=1.2u      $ CE 2 fF, the smallest MIM
xmtail1   series_tail ib vss vss sg13_hv_nmos w=200u l=1u ng=10 as=44p   ad=38p ps=244u pd=204u  $ 2 mA, 20 um fingers

* shunt-feedback pair
xq3pa     tap_p shunt_p shunt_tail vss npn13G2            $ 2 x 0.5 mA a side, loop gain near 4.5
xq3pb     tap_p shunt_p shunt_tail vss npn13G2
xq3na     tap_n shunt_n shunt_tail vss npn13G2
xq3nb     tap_n shunt_n shunt_tail vss npn13G2
xrtail3   shunt_tail shunt_sink vss rppd w=1.5u l=0.6u    $ 150 ohm, hides the tail's drain from the common-mode loop
xmtail3   shunt_sink ib vss vss sg13_hv_nmos w=200u l=1u ng=10 as=44p   ad=38p ps=244u pd=204u  $ 2 mA, 20 um fingers

* loads
xrl_p     vcc  tap_p  vss  rppd w=2u l=1.29u              $ 200 ohm, 0.40 V at 2 mA
xrl_n     vcc  tap_n  vss  rppd w=2u l=1.29u
xct       tap_p tap_n cap_cmim w=3.5u l=3.5u              $ CT 19 fF, sets about 12.5 ps a stage

* followers
xrc       vcc  follower_collector vss rppd w=4u l=0.9u    $ 75 ohm, 0.15 V drop keeps VCE under 1.5 V cold
xqfpa     follower_collector tap_p out_p vss npn13G2      $ 2 x 0.5 mA a side, drives the next series pair
xqfpb     follower_collector tap_p out_p vss npn13G2
xqfna     follower_collector tap_n out_n vss npn13G2
xqfnb     follower_collector tap_n out_n vss npn13G2
xmtailf_p out_p ib vss vss sg13_hv_nmos w=100u l=1u ng=5  as=22p   ad=22p ps=122u pd=122u      $ 1 mA, 20 um fingers
xmtailf_n out_n ib vss vss sg13_hv_nmos w=100u l=1u ng=5  as=22p   ad=22p ps=122u pd=122u

* power-down VBE clamps
xsw1_p    in_p    pdhb emitter_p  vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, carries no DC
xsw1_n    in_n    pdhb emitter_n  vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw3_p    shunt_p pdhb shunt_tail vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw3_n    shunt_n pdhb shunt_tail vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswf_p    tap_p   pdhb out_p      vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswf_n    tap_n   pdhb out_n      vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends delay_stage_amp

* ----------------------------------------------------------------------
* Shunt feedback network
* ----------------------------------------------------------------------
.subckt delay_stage_fb tap_p tap_n shunt_p shunt_n vss
xrf_p     tap_p shunt_p vss rppd w=1u l=1.48u             $ RF 450 ohm, 0.45 V at 1 mA
xrf_n     tap_n shunt_n vss rppd w=1u l=1.48u
xcf_p     tap_p shunt_p cap_cmim w=1.65u l=1.65u          $ CF 4.3 fF, damps the loop to a Bessel-like Q with CT
xcf_n     tap_n shunt_n cap_cmim w=1.65u l=1.65u
.ends delay_stage_fb

* ----------------------------------------------------------------------
* Delay stage
* ----------------------------------------------------------------------
.subckt delay_stage in_p in_n tap_p tap_n out_p out_n ib pdh pdhb vcc vss
xamp  in_p in_n tap_p tap_n shunt_p shunt_n out_p out_n ib pdh pdhb vcc vss delay_stage_amp
xfb   tap_p tap_n shunt_p shunt_n vss delay_stage_fb
.ends delay_stage
