* ----------------------------------------------------------------------
* summer.sp             Common-base tap summer and output load
* ----------------------------------------------------------------------

.subckt summer in_p in_n out_p out_n ib pdh pdhb vcc vss

* ----------------------------------------------------------------------
* Base line
* ----------------------------------------------------------------------

Mbias ib   ib   vss vss sg13_hv_nmos w=6u l=0.5u m=4 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 4 units of 25 uA take the 100 uA of ib
Mpd   ib   pdh  vss vss sg13_hv_nmos w=1u l=0.5u     as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ gate line to vss in power-down
Msink base ib   vss vss sg13_hv_nmos w=6u l=0.5u m=4 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 100 uA through the base resistor
Rbase vcc base vss rppd w=1u l=1.28u                                                     $ 400 ohm, bases about 50 mV below vcc with base current
Cbase base vcc cap_cmim w=25.82u l=25.82u                                                $ 1 pF, bases at AC ground

* ----------------------------------------------------------------------
* Common-base pair
* ----------------------------------------------------------------------

* four instances a side, about 1.35 mA each, close to peak fT
Xcb_p1 out_p base in_p vss npn13G2
Xcb_p2 out_p base in_p vss npn13G2
Xcb_p3 out_p base in_p vss npn13G2
Xcb_p4 out_p base in_p vss npn13G2
Xcb_n1 out_n base in_n vss npn13G2
Xcb_n2 out_n base in_n vss npn13G2
Xcb_n3 out_n base in_n vss npn13G2
Xcb_n4 out_n base in_n vss npn13G2

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------

Rload_p vcc out_p vss rppd w=8u l=1.27u                          $ 50 ohm, 0.27 V at 5.4 mA
Rload_n vcc out_n vss rppd w=8u l=1.27u

* ----------------------------------------------------------------------
* Bleed
* ----------------------------------------------------------------------

* The taps draw 17.5 mA a side, of which the bleed supplies 12 mA, so the
* common-base pair and the loads keep their 5.4 mA. A resistor adds a
* few fF where a PMOS source of 10 mA would add about 300 fF and cost
* 0.8 GHz of last-tap bandwidth. It takes about 6 % of the signal current,
* the same share from every tap.
Rbleed_p vcc in_p vss rppd w=24u l=7.12u                         $ 80 ohm, 12 mA across the common-base VBE
Rbleed_n vcc in_n vss rppd w=24u l=7.12u

* ----------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------

Mclamp_p base pdhb in_p vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, off in operation
Mclamp_n base pdhb in_n vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------
* Wire loads (estimates)
* ----------------------------------------------------------------------

Cwire_in_p  in_p  vss 40f                                        $ estimate, summing bus along five taps
Cwire_in_n  in_n  vss 40f                                        $ estimate
Cwire_out_p out_p vss 10f                                        $ estimate, load to pin
Cwire_out_n out_n vss 10f                                        $ estimate

.ends summer
