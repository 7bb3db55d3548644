* Write driver with its data latch
.subckt write_driver D CLK WEN BL BLB VDD VSS

* CLOCK AND ENABLE INVERTERS
xn1 clkb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp1 clkb CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u
xn2 wenb WEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp2 wenb WEN VDD VDD sg13_lv_pmos w=0.45u l=0.13u

* DATA LATCH
* Transparent while CLK is low, so D must be valid before LCLK rises
xn3 D clkb data VSS sg13_lv_nmos w=0.3u l=0.13u
xp3 D CLK data VDD sg13_lv_pmos w=0.3u l=0.13u
xn4 datab data VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp4 datab data VDD VDD sg13_lv_pmos w=0.45u l=0.13u

* clocked feedback, on while CLK is high
xp5 keep datab VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xp6 data clkb keep VDD sg13_lv_pmos w=0.15u l=0.13u
xn5 data CLK hold VSS sg13_lv_nmos w=0.15u l=0.13u
xn6 hold datab VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* PULL-DOWN GATES
* gbl = WEN and not D, gblb = WEN and D. One NOR per side lets each bitline
* carry a single pull-down drain instead of a two-device stack.
xp7 gbl_mid wenb VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xp8 gbl data gbl_mid VDD sg13_lv_pmos w=0.8u l=0.13u
xn7 gbl wenb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xn8 gbl data VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp9 gblb_mid wenb VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xp10 gblb datab gblb_mid VDD sg13_lv_pmos w=0.8u l=0.13u
xn9 gblb wenb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xn10 gblb datab VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* BITLINE PULL-DOWNS
* 0.8 um at minimum length pulls 25 fF from 80% to 30% in under 0.3 of the
* healthy read fall; its drain adds about 0.5 fF to the bitline
xn11 BL gbl VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xn12 BLB gblb VSS VSS sg13_lv_nmos w=0.8u l=0.13u

.ends write_driver
