* Per-column read error register
.subckt err_register FLAGT FLAGC LOWT LOWC RD CLK ERR VDD VSS

* CLOCK
xckp clkb CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xckn clkb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u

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
* A minimum read stack on a gate capacitor, precharged to VDD while CLK is
* low, with no capacitor to share. A plain inverter with a low switching
* point senses it, so the replica's long run from VDD takes the place of the
* pulse detector's high-point path copy. The pull-down is driven by go, so
* the stack stops as soon as CLK falls and never fights the precharge.
xrp rep CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xra rep gor rmid VSS sg13_lv_nmos w=0.15u l=1.5u  ; minimum width, the least charge for a long run
xrd rmid go VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xrg VSS rep VSS VSS sg13_lv_nmos w=0.6u l=0.6u  ; sets the run: LOW margin 146 to 418 ps over the five corners, healthy path done 1.77 ns before the capture (note Monitor power)

* NEITHER BITLINE PASSED V_L
xn1p passed rep VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; weak PMOS against a wider NMOS puts the switching point low
xn1n passed rep VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xn2p none passed VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn2n none passed VSS VSS sg13_lv_nmos w=0.15u l=0.13u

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
