* ----------------------------------------------------------------------
* current_dac.sp        Sign-magnitude steering current DAC
* ----------------------------------------------------------------------
*
* d5 high is a negative weight. Each magnitude bit owns two half cells of
* 2^k units (unit = I0/32). At a clear bit, half A feeds out_p and half B
* feeds out_n, so the outputs stay balanced. A set bit moves the half that
* opposes the sign, which keeps out_p + out_n at 2*I0 for every code.

* ----------------------------------------------------------------------
* Logic gates on vdig
* ----------------------------------------------------------------------

.subckt current_dac_inv a y vdig vss
Mp y a vdig vdig sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ twice the nmos, balanced edges
Mn y a vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum useful width
.ends current_dac_inv

.subckt current_dac_nand a b y vdig vss
Mpa y   a vdig vdig sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as the inverter
Mpb y   b vdig vdig sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as the inverter
Mna y   a mid  vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack
Mnb mid b vss  vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack
.ends current_dac_nand

* ----------------------------------------------------------------------
* Half cell: 2^k units steered to xp or xn
* ----------------------------------------------------------------------

.subckt current_dac_half to_p to_n xp xn gate vss units=1
Msource src gate vss vss sg13_hv_nmos w=4u  l=2u    m={units} as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ unit of I0/32, long for matching
Mswp    xp  to_p src vss sg13_lv_nmos w=1u  l=0.13u m={units} as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 1.2 V switch, small drop at 2^k units
Mswn    xn  to_n src vss sg13_lv_nmos w=1u  l=0.13u m={units} as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ mirror of the p switch
.ends current_dac_half

* ----------------------------------------------------------------------
* DAC
* ----------------------------------------------------------------------

.subckt current_dac out_p out_n d5 d4 d3 d2 d1 d0 ib pdh pdhb vcc vdig vss

* bias stack: mirror gate and cascode gate
Mtop    ib   ib   gate vss sg13_hv_nmos w=64u l=1u m=1  as=21.8p ad=21.8p ps=128.7u pd=128.7u $ low density, keeps xp and xn under 1.2 V
Mbottom gate gate vss  vss sg13_hv_nmos w=4u  l=2u m=32 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ 32 units carry I0
Mpdib   ib   pdh  vss  vss sg13_hv_nmos w=1u  l=0.5u     as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ power-down pull-down
Mpdgate gate pdh  vss  vss sg13_hv_nmos w=1u  l=0.5u     as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ power-down pull-down

* cascodes
Mcasp out_p ib xp vss sg13_hv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ up to 2*I0
Mcasn out_n ib xn vss sg13_hv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ mirror of the p cascode

* standing units
Mstandp xp gate vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit, so the full scale is 32 units
Mstandn xn gate vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit

* sign
Xsign_inv d5 positive vdig vss current_dac_inv

* bit cells
Xnand_a0 d0 d5       stay_a0 vdig vss current_dac_nand
Xinv_a0  stay_a0     move_a0 vdig vss current_dac_inv
Xnand_b0 d0 positive stay_b0 vdig vss current_dac_nand
Xinv_b0  stay_b0     move_b0 vdig vss current_dac_inv
Xhalf_a0 stay_a0 move_a0 xp xn gate vss current_dac_half units=1
Xhalf_b0 move_b0 stay_b0 xp xn gate vss current_dac_half units=1

Xnand_a1 d1 d5       stay_a1 vdig vss current_dac_nand
Xinv_a1  stay_a1     move_a1 vdig vss current_dac_inv
Xnand_b1 d1 positive stay_b1 vdig vss current_dac_nand
Xinv_b1  stay_b1     move_b1 vdig vss current_dac_inv
Xhalf_a1 stay_a1 move_a1 xp xn gate vss current_dac_half units=2
Xhalf_b1 move_b1 stay_b1 xp xn gate vss current_dac_half units=2

Xnand_a2 d2 d5       stay_a2 vdig vss current_dac_nand
Xinv_a2  stay_a2     move_a2 vdig vss current_dac_inv
Xnand_b2 d2 positive stay_b2 vdig vss current_dac_nand
Xinv_b2  stay_b2     move_b2 vdig vss current_dac_inv
Xhalf_a2 stay_a2 move_a2 xp xn gate vss current_dac_half units=4
Xhalf_b2 move_b2 stay_b2 xp xn gate vss current_dac_half units=4

Xnand_a3 d3 d5       stay_a3 vdig vss current_dac_nand
Xinv_a3  stay_a3     move_a3 vdig vss current_dac_inv
Xnand_b3 d3 positive stay_b3 vdig vss current_dac_nand
Xinv_b3  stay_b3     move_b3 vdig vss current_dac_inv
Xhalf_a3 stay_a3 move_a3 xp xn gate vss current_dac_half units=8
Xhalf_b3 move_b3 stay_b3 xp xn gate vss current_dac_half units=8

Xnand_a4 d4 d5       stay_a4 vdig vss current_dac_nand
Xinv_a4  stay_a4     move_a4 vdig vss current_dac_inv
Xnand_b4 d4 positive stay_b4 vdig vss current_dac_nand
Xinv_b4  stay_b4     move_b4 vdig vss current_dac_inv
Xhalf_a4 stay_a4 move_a4 xp xn gate vss current_dac_half units=16
Xhalf_b4 move_b4 stay_b4 xp xn gate vss current_dac_half units=16

.ends current_dac
