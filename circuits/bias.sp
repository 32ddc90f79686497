* ----------------------------------------------------------------------
* bias.sp               Reference mirrors and power-down level shifter
* ----------------------------------------------------------------------

.subckt bias iref pd pdh pdhb ib_buf ib_st1 ib_st2 ib_st3 ib_st4
+ ib_tap0 ib_tap1 ib_tap2 ib_tap3 ib_tap4 ib_dac0 ib_dac1 ib_dac2 ib_dac3 ib_dac4
+ ib_trim ib_sum ib_cmp ib_test vcc vdig vss

* ----------------------------------------------------------------------
* Power-down level shifter
* ----------------------------------------------------------------------

* pd inverter on the logic supply
xpd_inv_n  pd_b pd   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum, static
xpd_inv_p  pd_b pd   vdig vdig sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 2x for hole mobility

* pull-downs must beat the cross-coupled pair with 1.08 V on their gates
xls_n1     ls_a pd   vss  vss  sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 110 uA at ss, 1.08 V gate
xls_n2     ls_b pd_b vss  vss  sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ same as xls_n1
xls_p1     ls_a ls_b vcc  vcc  sg13_hv_pmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ weak, long, loses to xls_n1
xls_p2     ls_b ls_a vcc  vcc  sg13_hv_pmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ same as xls_p1

* 3.3 V drivers, ls_b is high in power-down
xdrv1_n    pdhb ls_b vss  vss  sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ drives every pdhb gate
xdrv1_p    pdhb ls_b vcc  vcc  sg13_hv_pmos w=8u   l=0.45u as=2.72p ad=2.72p ps=16.7u pd=16.7u   $ 2x the nmos
xdrv2_n    pdh  pdhb vss  vss  sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ drives every pdh gate
xdrv2_p    pdh  pdhb vcc  vcc  sg13_hv_pmos w=8u   l=0.45u as=2.72p ad=2.72p ps=16.7u pd=16.7u   $ 2x the nmos

* ----------------------------------------------------------------------
* Reference and mirrors
* ----------------------------------------------------------------------

xref       iref  iref  vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u      $ long for matching, VGS about 1.2 V
xref_mir   pgate iref  vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u      $ 1:1 with xref
xpdiode    pgate pgate vcc vcc sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u    $ wide for 0.2 V overdrive and compliance

* iref has no other DC path once the mirror is off, so it is shunted
xref_shunt iref  pdh   vss vss sg13_hv_nmos w=2u  l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ sinks the 100 uA reference in power-down
xpgate_off pgate pdhb  vcc vcc sg13_hv_pmos w=2u  l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ holds every output device off

* ----------------------------------------------------------------------
* Outputs, 100 uA each, ib_trim 500 uA, ib_test 80 uA
* ----------------------------------------------------------------------

xout_buf   ib_buf  pgate vcc vcc sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u   $ copy of xpdiode
xout_st1   ib_st1  pgate vcc vcc sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u   $ copy of xpdiode
xout_st2   ib_st2  pgate vcc vcc sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u   $ copy of xpdiode
xout_st3   ib_st3  pgate vcc vcc sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u   $ copy of xpdiode
xout_st4   ib_st4  pgate vcc vcc sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u   $ copy of xpdiode
xout_tap0  ib_tap0 pgate vcc vcc sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u   $ copy of xpdiode
xout_tap1  ib_tap1 pgate vcc vcc sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u   $ copy of xpdiode
xout_tap2  ib_tap2 pgate vcc vcc sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u   $ copy of xpdiode
xout_tap3  ib_tap3 pgate vcc vcc sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u   $ copy of xpdiode
xout_tap4  ib_tap4 pgate vcc vcc sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u   $ copy of xpdiode
xout_dac0  ib_dac0 pgate vcc vcc sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u   $ copy of xpdiode
xout_dac1  ib_dac1 pgate vcc vcc sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u   $ copy of xpdiode
xout_dac2  ib_dac2 pgate vcc vcc sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u   $ copy of xpdiode
xout_dac3  ib_dac3 pgate vcc vcc sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u   $ copy of xpdiode
xout_dac4  ib_dac4 pgate vcc vcc sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u   $ copy of xpdiode
xout_trim  ib_trim pgate vcc vcc sg13_hv_pmos w=40u l=2u m=5 as=13.6p ad=13.6p ps=80.7u pd=80.7u $ five copies, 500 uA for 1.56 mV trim steps
xout_sum   ib_sum  pgate vcc vcc sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u   $ copy of xpdiode
xout_cmp   ib_cmp  pgate vcc vcc sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.7u pd=80.7u   $ copy of xpdiode
xout_test  ib_test pgate vcc vcc sg13_hv_pmos w=32u l=2u as=10.9p ad=10.9p ps=64.7u pd=64.7u   $ 0.8 of a copy, test step near the rated swing

.ends bias
