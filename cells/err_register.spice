* Per-column read error register
.subckt err_register FLAGT FLAGC LOWT LOWC RD CLK ERR VDD VSS

* CLOCK
xckp clkb CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xckn clkb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcdp clkd clkb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xcdn clkd clkb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* LOW PATH START
* go rises when either LOW falls in the high phase, and stays low while CLK
* is low, so the replica never fights its own precharge after the capture.
* Minimum devices keep the load on the detectors' LOW outputs near that of
* the pulse detectors' low-point copies.
xgop1 gop LOWT VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xgop2 gop LOWC VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xgop3 go clkb gop VDD sg13_lv_pmos w=0.3u l=0.13u
xgon1 go LOWT gon VSS sg13_lv_nmos w=0.3u l=0.13u
xgon2 gon LOWC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgon3 go clkb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* LOW PATH SKEW
* Five inverters of three stacked minimum devices and a plain one stand in
* for the pulse detector's falling-edge start and skew, its overlap gate
* and latch, and several gates of margin, so the LOW path never beats the
* latest flag. A stacked stage gives the delay of about six plain ones for a
* third of their switched charge.
xg1pa g1p1 go VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xg1pb g1p2 go g1p1 VDD sg13_lv_pmos w=0.15u l=0.13u
xg1pc g1 go g1p2 VDD sg13_lv_pmos w=0.15u l=0.13u
xg1na g1 go g1n2 VSS sg13_lv_nmos w=0.15u l=0.13u
xg1nb g1n2 go g1n1 VSS sg13_lv_nmos w=0.15u l=0.13u
xg1nc g1n1 go VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg2pa g2p1 g1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xg2pb g2p2 g1 g2p1 VDD sg13_lv_pmos w=0.15u l=0.13u
xg2pc g2 g1 g2p2 VDD sg13_lv_pmos w=0.15u l=0.13u
xg2na g2 g1 g2n2 VSS sg13_lv_nmos w=0.15u l=0.13u
xg2nb g2n2 g1 g2n1 VSS sg13_lv_nmos w=0.15u l=0.13u
xg2nc g2n1 g1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg3pa g3p1 g2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xg3pb g3p2 g2 g3p1 VDD sg13_lv_pmos w=0.15u l=0.13u
xg3pc g3 g2 g3p2 VDD sg13_lv_pmos w=0.15u l=0.13u
xg3na g3 g2 g3n2 VSS sg13_lv_nmos w=0.15u l=0.13u
xg3nb g3n2 g2 g3n1 VSS sg13_lv_nmos w=0.15u l=0.13u
xg3nc g3n1 g2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg4pa g4p1 g3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xg4pb g4p2 g3 g4p1 VDD sg13_lv_pmos w=0.15u l=0.13u
xg4pc g4 g3 g4p2 VDD sg13_lv_pmos w=0.15u l=0.13u
xg4na g4 g3 g4n2 VSS sg13_lv_nmos w=0.15u l=0.13u
xg4nb g4n2 g3 g4n1 VSS sg13_lv_nmos w=0.15u l=0.13u
xg4nc g4n1 g3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg5pa g5p1 g4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xg5pb g5p2 g4 g5p1 VDD sg13_lv_pmos w=0.15u l=0.13u
xg5pc g5 g4 g5p2 VDD sg13_lv_pmos w=0.15u l=0.13u
xg5na g5 g4 g5n2 VSS sg13_lv_nmos w=0.15u l=0.13u
xg5nb g5n2 g4 g5n1 VSS sg13_lv_nmos w=0.15u l=0.13u
xg5nc g5n1 g4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg6p gor g5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; drives the replica's access gate
xg6n gor g5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* LOW PATH REPLICA
* The pulse detector's replica bitline at half its widths and capacitance,
* with the same rest level and high-point path. It falls more slowly than
* the second replica, so the LOW path trails the latest flag set at every
* corner. The share gate opens on clkd, one gate after the MIM capacitor's
* discharge device turns off on clkb, because an overlap dumps part of the
* charge and leaves the rest level 90 mV low (ff_hot). The pull-down is
* driven by go, so the stack stops as soon as CLK falls and never fights the
* precharge.
xrp rep CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xra rep gor rmid VSS sg13_lv_nmos w=0.15u l=1.5u
xrd rmid go VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xrg VSS rep VSS VSS sg13_lv_nmos w=0.64u l=0.64u
xrsn rep clkd side VSS sg13_lv_nmos w=0.3u l=0.13u
xrsp rep clkb side VDD sg13_lv_pmos w=0.3u l=0.13u
xrz side clkb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xrc side VSS cap_cmim w=1.5u l=1.5u

* REPLICA HIGH-POINT PATH
xe1p e1 rep VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xe1n1 e1 rep e1s1 VSS sg13_lv_nmos w=0.15u l=0.13u
xe1n2 e1s1 rep e1s2 VSS sg13_lv_nmos w=0.15u l=0.13u
xe1n3 e1s2 rep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xe2p e2 e1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xe2n e2 e1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xe3p e3 e2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xe3n e3 e2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xe4p e4 e3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xe4n e4 e3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xet1n ex e4 VDD VSS sg13_lv_nmos w=0.15u l=0.13u
xet1p ex e3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xet2n ex e3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xet2p ex e4 VSS VDD sg13_lv_pmos w=0.3u l=0.13u
xeop passed ex VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xeon passed ex VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* NEITHER BITLINE PASSED V_L
xn1p n1 passed VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn1n n1 passed VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn2p n2 n1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn2n n2 n1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn3p none n2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn3n none n2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* ERROR CONDITION
* derr = RD and (FLAGT or FLAGC or none), from minimum devices rather than
* kit gates, because it toggles in every read
xep1 derrb RD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xep2 ep1 FLAGT VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xep3 ep2 FLAGC ep1 VDD sg13_lv_pmos w=0.3u l=0.13u
xep4 derrb none ep2 VDD sg13_lv_pmos w=0.3u l=0.13u
xen1 derrb RD en1 VSS sg13_lv_nmos w=0.3u l=0.13u
xen2 en1 FLAGT VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xen3 en1 FLAGC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xen4 en1 none VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xeip derr derrb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xein derr derrb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* FALLING-EDGE CAPTURE
xff ERR errb clkb derr VDD VDD VSS sg13g2_dfrbp_1

.ends err_register
