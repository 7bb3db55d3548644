* Bitline precharge and equalizer
.subckt precharge BL BLB PCHB VDD

* PRECHARGE
* 0.45 um restores a 25 fF bitline from 0 V to 0.98 VDD in under 1 ns at
* ss_cold while adding well under 1 fF of drain to each bitline
xp1 BL PCHB VDD VDD sg13_lv_pmos w=0.45u l=0.13u
xp2 BLB PCHB VDD VDD sg13_lv_pmos w=0.45u l=0.13u

* EQUALIZER
* Half width is enough because it only has to cancel the mismatch of the
* two precharge devices at the end of the low phase
xp3 BL PCHB BLB VDD sg13_lv_pmos w=0.3u l=0.13u

.ends precharge
