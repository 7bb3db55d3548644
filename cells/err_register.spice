* Per-column read error register
.subckt err_register FLAGT FLAGC LOWT LOWC RD CLK ERR VDD VSS

* LOW FALL DELAY, TRUE BITLINE
* LOW may fall just before the capture while a flag is still being set, so
* its falling edge is held back by copies of the detector's XNOR and output
* stage and the pulse detector's overlap gate and latch, plus two inverters
* of margin. Its rising edge passes at once.
xtbi lowtb LOWT VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xtbn lowtb LOWT VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xtgn lowtx VDD LOWT VSS sg13_lv_nmos w=0.15u l=0.13u
xtgp lowtx VSS LOWT VDD sg13_lv_pmos w=0.3u l=0.13u
xt1p t1 lowtx VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xt1n t1 lowtx VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xt2pa t2 t1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xt2pb t2 VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xt2na t2 t1 t2s VSS sg13_lv_nmos w=0.3u l=0.13u
xt2nb t2s VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xt3p t3 t2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xt3n t3 t2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xt4pa t4s VSS VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xt4pb t4 t3 t4s VDD sg13_lv_pmos w=0.6u l=0.13u
xt4na t4 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xt4nb t4 t3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xt5pa t5s VSS VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xt5pb t5 t4 t5s VDD sg13_lv_pmos w=0.6u l=0.13u
xt5na t5 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xt5nb t5 t4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xt6p t6 t5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xt6n t6 t5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xt7p t7 t6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xt7n t7 t6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xtd lowtd lowtb t7 VDD VSS sg13g2_nand2_1

* LOW FALL DELAY, COMPLEMENT BITLINE
xcbi lowcb LOWC VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xcbn lowcb LOWC VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xcgn lowcx VDD LOWC VSS sg13_lv_nmos w=0.15u l=0.13u
xcgp lowcx VSS LOWC VDD sg13_lv_pmos w=0.3u l=0.13u
xc1p c1 lowcx VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xc1n c1 lowcx VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xc2pa c2 c1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xc2pb c2 VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xc2na c2 c1 c2s VSS sg13_lv_nmos w=0.3u l=0.13u
xc2nb c2s VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xc3p c3 c2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xc3n c3 c2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xc4pa c4s VSS VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xc4pb c4 c3 c4s VDD sg13_lv_pmos w=0.6u l=0.13u
xc4na c4 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xc4nb c4 c3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xc5pa c5s VSS VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xc5pb c5 c4 c5s VDD sg13_lv_pmos w=0.6u l=0.13u
xc5na c5 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xc5nb c5 c4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xc6p c6 c5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xc6n c6 c5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xc7p c7 c6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xc7n c7 c6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xcd lowcd lowcb c7 VDD VSS sg13g2_nand2_1

* ERROR CONDITION
xnone none lowtd lowcd VDD VSS sg13g2_and2_1
xany any FLAGT FLAGC none VDD VSS sg13g2_or3_1
xerr derr RD any VDD VSS sg13g2_and2_1

* FALLING-EDGE CAPTURE
xck clkb CLK VDD VSS sg13g2_inv_1
xff ERR errb clkb derr VDD VDD VSS sg13g2_dfrbp_1

.ends err_register
