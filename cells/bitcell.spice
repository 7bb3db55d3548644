* 6T sg13_lv bitcell
.subckt bitcell BL BLB WL VDD VSS

* ACCESS
* 0.6 um keeps a copy narrowed 4x inside the model's 0.15 um, and a read
* current falls slower than the width, so a 3x fall needs about 3.5x narrower.
* 1.5 um length sets T_h near 0.25 ns at fs_cold and 0.6 ns at sf_hot on 25 fF.
xa1 BL WL Q VSS sg13_lv_nmos w=0.6u l=1.5u
xa2 BLB WL QB VSS sg13_lv_nmos w=0.6u l=1.5u

* PULL-DOWN
* 0.65 um keeps the 4x copy above the 0.15 um minimum and far above the
* long access in strength, so reads never upset the cell
xn1 Q QB VSS VSS sg13_lv_nmos w=0.65u l=0.13u
xn2 QB Q VSS VSS sg13_lv_nmos w=0.65u l=0.13u

* PULL-UP
* 0.5 um length lets a copy narrowed 4x still write at ff_hot and sf_hot
xp1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xp2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u

.ends bitcell
