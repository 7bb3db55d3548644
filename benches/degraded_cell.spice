* Degraded bitcell for the trip and detect searches
* A bench-side copy of cells/bitcell.spice whose access and pull-down widths
* are divided together by scale, as an aged or marginal cell would discharge
* its bitline more slowly. Lengths and the pull-up stay as drawn.
.subckt bitcell_degraded BL BLB WL VDD VSS scale=1

* ACCESS
xa1 BL WL Q VSS sg13_lv_nmos w={0.6u/scale} l=1.5u
xa2 BLB WL QB VSS sg13_lv_nmos w={0.6u/scale} l=1.5u

* PULL-DOWN
xn1 Q QB VSS VSS sg13_lv_nmos w={0.65u/scale} l=0.13u
xn2 QB Q VSS VSS sg13_lv_nmos w={0.65u/scale} l=0.13u

* PULL-UP
xp1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xp2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u

.ends bitcell_degraded
