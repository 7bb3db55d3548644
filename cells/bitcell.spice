* 6T sg13_lv bitcell
.subckt bitcell BL BLB WL VDD VSS

* ACCESS
* 0.45 um stays inside the model after a 3x narrowing; 1.05 um length sets
* T_h near 0.25 ns at fs_cold and 0.6 ns at sf_hot on 25 fF
xa1 BL WL Q VSS sg13_lv_nmos w=0.45u l=1.05u
xa2 BLB WL QB VSS sg13_lv_nmos w=0.45u l=1.05u

* PULL-DOWN
* 0.5 um keeps the 3x copy above the 0.15 um minimum and far above the
* long access in strength, so reads never upset the cell
xn1 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xn2 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* PULL-UP
* 0.3 um length lets the 3x copy still write at sf_hot
xp1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.3u
xp2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.3u

.ends bitcell
