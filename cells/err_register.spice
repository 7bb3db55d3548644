* Per-column read error register
.subckt err_register FLAGT FLAGC DONET DONEC RD CLK ERR VDD VSS

* DONE INVERSES
xdtp donetb DONET VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xdtn donetb DONET VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xdcp donecb DONEC VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xdcn donecb DONEC VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* DONE AGREEMENT
* same = DONET xnor DONEC, high when no monitor or both monitors finished
xsn1 same DONET sn1 VSS sg13_lv_nmos w=0.3u l=0.13u
xsn2 sn1 donecb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsn3 same donetb sn3 VSS sg13_lv_nmos w=0.3u l=0.13u
xsn4 sn3 DONEC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsp1 sp1 DONET VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xsp2 sp1 donecb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xsp3 same donetb sp1 VDD sg13_lv_pmos w=0.3u l=0.13u
xsp4 same DONEC sp1 VDD sg13_lv_pmos w=0.3u l=0.13u

* ERROR CONDITION
* errb = not (RD and (FLAGT or FLAGC or same)). Exactly one monitor must have
* finished, so a dead cell, a cell too slow to finish by the capture and two
* falling bitlines all read as errors. The condition is true at the start of
* every read, so only the capture may look at it. In a healthy read errb
* rises when same falls, so same's PMOS sits next to the output, where the
* stack above it is already charged.
xen1 errb RD en1 VSS sg13_lv_nmos w=0.3u l=0.13u
xen2 en1 FLAGT VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xen3 en1 FLAGC VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xen4 en1 same VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xep1 errb RD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xep2 ep2 FLAGT VDD VDD sg13_lv_pmos w=0.45u l=0.13u  ; three in series
xep3 ep3 FLAGC ep2 VDD sg13_lv_pmos w=0.45u l=0.13u
xep4 errb same ep3 VDD sg13_lv_pmos w=0.45u l=0.13u

* CLOCK
xckp clkb CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xckn clkb CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* MASTER, OPEN WHILE CLK IS HIGH
xm1p1 m1p errb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xm1p2 mb clkb m1p VDD sg13_lv_pmos w=0.3u l=0.13u
xm1n2 mb CLK m1n VSS sg13_lv_nmos w=0.15u l=0.13u
xm1n1 m1n errb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xm2p m mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xm2n m mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xm3p1 m3p m VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; feedback, minimum
xm3p2 mb CLK m3p VDD sg13_lv_pmos w=0.15u l=0.13u
xm3n2 mb clkb m3n VSS sg13_lv_nmos w=0.15u l=0.13u
xm3n1 m3n m VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* SLAVE, OPEN WHILE CLK IS LOW
* The master closes one inverter after CLK falls, which is the capture's
* hold against the clear of FLAG and DONE that follows it.
xs1p1 s1p m VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xs1p2 sb CLK s1p VDD sg13_lv_pmos w=0.3u l=0.13u
xs1n2 sb clkb s1n VSS sg13_lv_nmos w=0.15u l=0.13u
xs1n1 s1n m VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xs2p s sb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xs2n s sb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xs3p1 s3p s VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; feedback, minimum
xs3p2 sb clkb s3p VDD sg13_lv_pmos w=0.15u l=0.13u
xs3n2 sb CLK s3n VSS sg13_lv_nmos w=0.15u l=0.13u
xs3n1 s3n s VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* OUTPUT
xop ERR s VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; 20 fF and a buffer input
xon ERR s VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends err_register
