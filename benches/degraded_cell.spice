* Degraded bitcell for the trip and detect searches
* A bench-side copy of cells/bitcell.spice whose access and pull-down widths
* are divided together by scale, as an aged or marginal cell would discharge
* its bitline more slowly. Lengths and the pull-up stay as drawn.
.subckt bitcell_degraded BL BLB WL VDD VSS scale=1

* ACCESS
xa1 BL WL Q VSS sg13_lv_nmos w={0.45u/scale} l=1.05u
xa2 BLB WL QB VSS sg13_lv_nmos w={0.45u/scale} l=1.05u

* PULL-DOWN
xn1 Q QB VSS VSS sg13_lv_nmos w={0.5u/scale} l=0.13u
xn2 QB Q VSS VSS sg13_lv_nmos w={0.5u/scale} l=0.13u

* PULL-UP
xp1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.3u
xp2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.3u

.ends bitcell_degraded
