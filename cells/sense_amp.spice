* Double-tail sense amplifier with set-reset output latch
.subckt sense_amp BL BLB SAE Q VDD VSS

* FIRST STAGE
xn1 fall_a BL tail VSS sg13_lv_nmos w=1.6u l=0.3u
xn2 fall_b BLB tail VSS sg13_lv_nmos w=1.6u l=0.3u
xn3 tail SAE VSS VSS sg13_lv_nmos w=0.4u l=0.3u
xp1 fall_a SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xp2 fall_b SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u

* KICKBACK CANCELLATION
xn20 lift tail VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp20 lift tail VDD VDD sg13_lv_pmos w=1u l=0.13u
xn21 lift BL lift VSS sg13_lv_nmos w=1u l=0.3u
xn22 lift BLB lift VSS sg13_lv_nmos w=1u l=0.3u

* SECOND STAGE CLOCK
xn4 saeb SAE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp4 saeb SAE VDD VDD sg13_lv_pmos w=1u l=0.13u

* SECOND STAGE
xp5 top saeb VDD VDD sg13_lv_pmos w=4u l=0.13u
xp6 set clr top VDD sg13_lv_pmos w=2u l=0.13u
xp7 clr set top VDD sg13_lv_pmos w=2u l=0.13u
xn6 set clr VSS VSS sg13_lv_nmos w=1u l=0.2u
xn7 clr set VSS VSS sg13_lv_nmos w=1u l=0.2u
xn8 set fall_a VSS VSS sg13_lv_nmos w=1u l=0.3u
xn9 clr fall_b VSS VSS sg13_lv_nmos w=1u l=0.3u

* SET AND CLEAR INVERTERS
xn10 setb set VSS VSS sg13_lv_nmos w=1.2u l=0.13u
xp10 setb set VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xn11 clrb clr VSS VSS sg13_lv_nmos w=1.2u l=0.13u
xp11 clrb clr VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* OUTPUT LATCH
xp12 hold setb VDD VDD sg13_lv_pmos w=1u l=0.13u
xp13 hold holdb VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xn12 hold setb hold_mid VSS sg13_lv_nmos w=0.8u l=0.13u
xn13 hold_mid holdb VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xp14 holdb clrb VDD VDD sg13_lv_pmos w=1u l=0.13u
xp15 holdb hold VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xn14 holdb clrb holdb_mid VSS sg13_lv_nmos w=0.8u l=0.13u
xn15 holdb_mid hold VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* Q DRIVER
xp16 Q setb VDD VDD sg13_lv_pmos w=2.4u l=0.13u
xp17 q_up holdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xp18 Q clr q_up VDD sg13_lv_pmos w=0.5u l=0.13u
xn16 Q setb q_down VSS sg13_lv_nmos w=2u l=0.13u
xn17 q_down clr VSS VSS sg13_lv_nmos w=2u l=0.13u
xn18 q_down holdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* SET LOAD BALANCE
xn19 VSS set VSS VSS sg13_lv_nmos w=2u l=0.13u
xp19 VDD set VDD VDD sg13_lv_pmos w=0.5u l=0.13u

.ends sense_amp
