* Latch-type sense amplifier with set-reset output latch
.subckt sense_amp BL BLB SAE Q VDD VSS

* INPUT PAIR
* Sources on VSS and drains low while SAE is low, so the gates stay in
* inversion and SAE moves little of their charge (low kickback). The pair
* works in triode as a conductance ratio, so it is long enough to set the
* current against the switches and the latch. At 0.7 V of overdrive its
* width, length and mobility terms add to the 7.1 mV of threshold sigma a
* device, and the pair alone spreads about 17 mV. A larger pair would load
* the bitlines, which already sit near 30 fF.
xn1 ina BL VSS VSS sg13_lv_nmos w=0.6u l=0.5u
xn2 inb BLB VSS VSS sg13_lv_nmos w=0.6u l=0.5u

* ENABLE SWITCHES
* Wide, because they turn on during the SAE edge, when they are the largest
* resistance in the stack and their mismatch outweighs the input's. They
* take a local copy of SAE two inverters late, so the reset devices are off
* first and the edge is about 30 ps whatever the SAE wire does. With the
* 250 ps edge of the shared SAE line the offset sigma grows from 24 to 35 mV.
xn3 taila sael ina VSS sg13_lv_nmos w=4u l=0.13u
xn4 tailb sael inb VSS sg13_lv_nmos w=4u l=0.13u

* LOCAL ENABLE
xn18 saeb SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp18 saeb SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xn23 sael saeb VSS VSS sg13_lv_nmos w=1.5u l=0.13u       ; 8 um of switch gate
xp23 sael saeb VDD VDD sg13_lv_pmos w=3u l=0.13u

* REGENERATION SWITCHES
* A copy of the local enable two slow inverters later grounds the tails once
* the input pair has set the imbalance, so the latch regenerates at full
* strength. Grounding them sooner lets the switches' mismatch decide and
* raises the offset sigma from 24 to 28 mV.
xn24 saedb sael VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xp24 saedb sael VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn19 saed saedb VSS VSS sg13_lv_nmos w=0.3u l=0.26u
xp19 saed saedb VDD VDD sg13_lv_pmos w=0.6u l=0.26u
xn20 taila saed VSS VSS sg13_lv_nmos w=3u l=0.13u
xn21 tailb saed VSS VSS sg13_lv_nmos w=3u l=0.13u

* LATCH
* The NMOS regenerate on top of the switches, so they are long and wide
* (5.6 mV a device by Pelgrom, and 0.7% from the length spread instead of
* 1%)
xn5 outa outb taila VSS sg13_lv_nmos w=2.4u l=0.3u
xn6 outb outa tailb VSS sg13_lv_nmos w=2.4u l=0.3u
xp5 outa outb VDD VDD sg13_lv_pmos w=1.2u l=0.2u
xp6 outb outa VDD VDD sg13_lv_pmos w=1.2u l=0.2u

* RESET
xp7 outa SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xp8 outb SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xp9 outa SAE outb VDD sg13_lv_pmos w=0.3u l=0.13u

* SET AND CLEAR INVERTERS
* Both sit in the same state while SAE is low, so the two latch outputs
* see equal loads whatever Q holds
xn10 setq outa VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xp10 setq outa VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xn11 clrq outb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xp11 clrq outb VDD VDD sg13_lv_pmos w=1.5u l=0.13u

* SET-SIDE DUMMY
* Gate load equal to the Q driver's on clrq, so that outa and outb see the
* same capacitance. Without it the amplifier leans about 10 mV toward 0.
xp22 VDD setq VDD VDD sg13_lv_pmos w=2.4u l=0.13u
xn22 VSS setq VSS VSS sg13_lv_nmos w=1u l=0.13u

* OUTPUT LATCH
* hold = NOR(clrq, holdb), holdb = NOR(setq, hold). The set and clear
* NMOS are wide because they flip the latch; the feedback side only holds.
xp12 hold_mid clrq VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xp13 hold holdb hold_mid VDD sg13_lv_pmos w=1.2u l=0.13u
xn12 hold clrq VSS VSS sg13_lv_nmos w=1u l=0.13u
xn13 hold holdb VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xp14 holdb_mid setq VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xp15 holdb hold holdb_mid VDD sg13_lv_pmos w=1.2u l=0.13u
xn14 holdb setq VSS VSS sg13_lv_nmos w=1u l=0.13u
xn15 holdb hold VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* Q DRIVER
* Q = NOR(holdb, clrq). clrq pulls Q low directly, so a read of 0 skips
* the two latch stages. 20 fF plus one buffer input.
xp16 q_mid clrq VDD VDD sg13_lv_pmos w=2.4u l=0.13u
xp17 Q holdb q_mid VDD sg13_lv_pmos w=2.4u l=0.13u
xn16 Q holdb VSS VSS sg13_lv_nmos w=1u l=0.13u
xn17 Q clrq VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends sense_amp
