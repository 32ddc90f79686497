* ----------------------------------------------------------------------
* limamp_load.sp        Limiting-amplifier input, bench load
* ----------------------------------------------------------------------
*
* Not part of the macro. The tail is an ideal source because it models
* the next chip block, which is outside the IP.

.subckt limamp_load in_p in_n vcc vss

* wiring to the next block (estimate)
cwire_p in_p vss 25f
cwire_n in_n vss 25f

* input pair, two instances a side
xq1a col_p in_p tail vss npn13G2 Nx=1
xq1b col_p in_p tail vss npn13G2 Nx=1
xq2a col_n in_n tail vss npn13G2 Nx=1
xq2b col_n in_n tail vss npn13G2 Nx=1

* loads and tail
rload_p vcc col_p 200
rload_n vcc col_n 200
itail   tail vss 2m

.ends limamp_load
