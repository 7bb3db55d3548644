* Latch-type sense amplifier with set-reset output latch
.subckt sense_amp BL BLB SAE Q VDD VSS

* TAIL DRIVE
* The tail takes SAE through two inverters, so the reset devices below are
* off before the tail conducts and cannot bias the decision
xn1 saeb SAE VSS VSS sg13_lv_nmos w=1u l=0.13u
xp1 saeb SAE VDD VDD sg13_lv_pmos w=1u l=0.13u
xn2 fire saeb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp2 fire saeb VDD VDD sg13_lv_pmos w=2.5u l=0.13u

* TAIL
xn3 tail fire VSS VSS sg13_lv_nmos w=0.4u l=0.5u

* KICKBACK CANCELLATION
xn23 cancel saeb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp23 cancel saeb VDD VDD sg13_lv_pmos w=1u l=0.13u
xn20 cancel BL cancel VSS sg13_lv_nmos w=1u l=0.3u
xn21 cancel BLB cancel VSS sg13_lv_nmos w=1u l=0.3u

* INPUT PAIR
* Saturated during evaluation, so its area sets the offset.
xn4 da BL tail VSS sg13_lv_nmos w=1u l=0.3u
xn5 db BLB tail VSS sg13_lv_nmos w=1u l=0.3u

* LATCH
xn6 outa outb da VSS sg13_lv_nmos w=1.5u l=0.2u
xn7 outb outa db VSS sg13_lv_nmos w=1.5u l=0.2u
xp6 outa outb VDD VDD sg13_lv_pmos w=0.6u l=0.2u
xp7 outb outa VDD VDD sg13_lv_pmos w=0.6u l=0.2u

* RESET
xp8 outa SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xp9 outb SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xp10 da SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xp11 db SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* SET AND CLEAR INVERTERS
xn12 setq outa VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xp12 setq outa VDD VDD sg13_lv_pmos w=1u l=0.13u
xn13 clrq outb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xp13 clrq outb VDD VDD sg13_lv_pmos w=1u l=0.13u

* SET AND CLEAR BUFFERS
xn24 seta setq VSS VSS sg13_lv_nmos w=1u l=0.13u
xp24 seta setq VDD VDD sg13_lv_pmos w=1u l=0.13u
xn25 clra clrq VSS VSS sg13_lv_nmos w=1u l=0.13u
xp25 clra clrq VDD VDD sg13_lv_pmos w=1u l=0.13u

* OUTPUT DRIVERS
xp14 Q seta VDD VDD sg13_lv_pmos w=3u l=0.13u
xn14 Q clrq VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xp15 qb clra VDD VDD sg13_lv_pmos w=3u l=0.13u
xn15 qb setq VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* KEEPER
xp16 Q qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn16 Q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp17 qb Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn17 qb Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends sense_amp
