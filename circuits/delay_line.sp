* ----------------------------------------------------------------------
* delay_line.sp         Four-stage active delay line
* ----------------------------------------------------------------------

.subckt delay_line in_p in_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n
+ tap4_p tap4_n ib1 ib2 ib3 ib4 pdh pdhb vcc vss

* stages
xstage1 in_p    in_n    tap1_p tap1_n link1_p link1_n ib1 pdh pdhb vcc vss delay_stage
xstage2 link1_p link1_n tap2_p tap2_n link2_p link2_n ib2 pdh pdhb vcc vss delay_stage
xstage3 link2_p link2_n tap3_p tap3_n link3_p link3_n ib3 pdh pdhb vcc vss delay_stage
xstage4 link3_p link3_n tap4_p tap4_n link4_p link4_n ib4 pdh pdhb vcc vss delay_stage

* dummy stage input
* Stage 4's followers see the same load as the others, so this copy of
* the series-feedback pair is biased from ib4 and its collectors sit at
* the shunt-pair base level.
xqdpa     dummy_collector link4_p dummy_emitter_p vss npn13G2      $ same devices, RE, CE and tail as a stage
xqdpb     dummy_collector link4_p dummy_emitter_p vss npn13G2
xqdna     dummy_collector link4_n dummy_emitter_n vss npn13G2
xqdnb     dummy_collector link4_n dummy_emitter_n vss npn13G2
xrdc      vcc dummy_collector vss rppd w=2u l=3.02u                $ 425 ohm, 0.85 V at 2 mA
xrde_p    dummy_emitter_p dummy_tail vss rppd w=1u l=0.81u         $ RE/2 275 ohm
xrde_n    dummy_emitter_n dummy_tail vss rppd w=1u l=0.81u
xcde      dummy_emitter_p dummy_emitter_n cap_cmim w=1.2u l=1.2u   $ CE 2 fF
xmdtail   dummy_tail ib4 vss vss sg13_hv_nmos w=200u l=1u ng=10 as=44p   ad=38p ps=244u pd=204u $ 2 mA, 20 um fingers
xswd_p    link4_p pdhb dummy_emitter_p vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ power-down VBE clamp
xswd_n    link4_n pdhb dummy_emitter_n vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends delay_line
