* ----------------------------------------------------------------------
* tap_input.sp          Input of one Gilbert tap, bench load of the line
* ----------------------------------------------------------------------
*
* Not a block of the macro. The line's own step bench loads each tap point
* with what a tap presents there, so the drawn line is judged alone. The
* follower, level shift and input pair are the devices of gilbert_tap.sp
* (tests/test_line_step.py checks that their sizes agree). The sinks and
* the tail are ideal, as their drains sit behind the cascodes and the pair.
* The quad at code 0 is two degenerated devices a side in parallel, about
* (re + Rquad) / 2 = 18 ohm, held at its operating point.

.subckt tap_input in_p in_n vcc vss

* follower and level shift, 0.5 mA a side
Xfol_p vcc in_p fe_p vss npn13G2
Xfol_n vcc in_n fe_n vss npn13G2
xrshift_p fe_p b_p vss rppd w=1u l=2.59u
xrshift_n fe_n b_n vss rppd w=1u l=2.59u
xcshift_p fe_p b_p cap_cmim w=25.82u l=25.82u
xcshift_n fe_n b_n cap_cmim w=25.82u l=25.82u
isink_p b_p vss 0.5m
isink_n b_n vss 0.5m

* degenerated input pair, 3.5 mA a side
Xin_p1 c_p b_p e_p vss npn13G2
Xin_p2 c_p b_p e_p vss npn13G2
Xin_p3 c_p b_p e_p vss npn13G2
Xin_n1 c_n b_n e_n vss npn13G2
Xin_n2 c_n b_n e_n vss npn13G2
Xin_n3 c_n b_n e_n vss npn13G2
xrdegen_p e_p tail vss rppd w=8u l=1.381u
xrdegen_n e_n tail vss rppd w=8u l=1.381u
itail tail vss 7m

* quad emitters at code 0, 2 V below vcc as in the core
rquad_p c_p quad 18
rquad_n c_n quad 18
vquad vcc quad 2
.ends tap_input
