* Per-column read error register
.subckt err_register FLAGT FLAGC LOWT LOWC RD CLK ERR VDD VSS

* CLOCK
xck clkb CLK VDD VSS sg13g2_inv_1
xcd clkd clkb VDD VSS sg13g2_inv_1

* LOW PATH START
* go rises when either LOW falls in the high phase, and stays low while CLK
* is low, so the replica never fights its own precharge after the capture
xgo go LOWT LOWC clkb VDD VSS sg13g2_a21oi_1

* LOW PATH SKEW
* Twenty inverters stand in for the pulse detector's falling-edge start
* and skew, its overlap gate and latch, and several gates of margin, so
* the LOW path never beats the latest flag
xg1p g1 go VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg1n g1 go VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg2p g2 g1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg2n g2 g1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg3p g3 g2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg3n g3 g2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg4p g4 g3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg4n g4 g3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg5p g5 g4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg5n g5 g4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg6p g6 g5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg6n g6 g5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg7p g7 g6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg7n g7 g6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg8p g8 g7 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg8n g8 g7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg9p g9 g8 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg9n g9 g8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg10p g10 g9 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg10n g10 g9 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg11p g11 g10 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg11n g11 g10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg12p g12 g11 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg12n g12 g11 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg13p g13 g12 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg13n g13 g12 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg14p g14 g13 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg14n g14 g13 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg15p g15 g14 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg15n g15 g14 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg16p g16 g15 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg16n g16 g15 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg17p g17 g16 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg17n g17 g16 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg18p g18 g17 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg18n g18 g17 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg19p g19 g18 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg19n g19 g18 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xg20p gor g19 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xg20n gor g19 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* LOW PATH REPLICA
* Same replica bitline, rest level and high-point path as the pulse
* detector's second replica, so the LOW path tracks the latest flag set at
* every corner. The share gate opens on clkd, one gate after the MIM
* capacitor's discharge device turns off on clkb, because an overlap dumps
* part of the charge and leaves the rest level 90 mV low (ff_hot).
xrp rep CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xra rep gor rmid VSS sg13_lv_nmos w=0.27u l=1.5u
xrd rmid gor VSS VSS sg13_lv_nmos w=0.29u l=0.13u
xrg VSS rep VSS VSS sg13_lv_nmos w=0.9u l=0.9u
xrsn rep clkd side VSS sg13_lv_nmos w=0.6u l=0.13u
xrsp rep clkb side VDD sg13_lv_pmos w=0.6u l=0.13u
xrz side clkb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xrc side VSS cap_cmim w=2.1u l=2.1u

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

* REPLICA LOW-POINT LOAD
xelp1 el rep els1 VDD sg13_lv_pmos w=0.15u l=0.13u
xelp2 els1 rep els2 VDD sg13_lv_pmos w=0.15u l=0.13u
xelp3 els2 rep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xelr1 els1 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; inner nodes set while CLK is low, as in the pulse detector
xelr2 els2 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xeln el rep VSS VSS sg13_lv_nmos w=0.3u l=0.3u

* NEITHER BITLINE PASSED V_L
xn1p n1 passed VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn1n n1 passed VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn2p n2 n1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn2n n2 n1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn3p none n2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn3n none n2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* ERROR CONDITION
xany any FLAGT FLAGC none VDD VSS sg13g2_or3_1
xerr derr RD any VDD VSS sg13g2_and2_1

* FALLING-EDGE CAPTURE
xff ERR errb clkb derr VDD VDD VSS sg13g2_dfrbp_1

.ends err_register
