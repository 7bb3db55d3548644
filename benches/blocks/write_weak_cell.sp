write into a weakened cell
* The addressed cell is a bench copy of the bitcell with its access and
* pull-down widths divided by 3. Cycles of 10 ns from t0: write 1, write 0.

* WEAK CELL
.subckt bitcell_weak BL BLB WL VDD VSS
xa1 BL WL Q VSS sg13_lv_nmos w=0.15u l=1.05u
xa2 BLB WL QB VSS sg13_lv_nmos w=0.15u l=1.05u
xn1 Q QB VSS VSS sg13_lv_nmos w=0.1667u l=0.13u
xn2 QB Q VSS VSS sg13_lv_nmos w=0.1667u l=0.13u
xp1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.3u
xp2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.3u
.ends bitcell_weak

.param t0=1n t1=11n
.param edge=0.1n
.param rsrc=200

* SUPPLIES
* The precharge has its own source so that its charge gives the bitline
* capacitance
vdd VDD 0 {vdd}
vddp VDDP 0 {vdd}
vss VSS 0 0

* COLUMN
* Addressed cell at the far end, 15 cells with their wordlines off
xc0 bl blb wl VDD VSS bitcell_weak
xc1 bl blb VSS VDD VSS bitcell
xc2 bl blb VSS VDD VSS bitcell
xc3 bl blb VSS VDD VSS bitcell
xc4 bl blb VSS VDD VSS bitcell
xc5 bl blb VSS VDD VSS bitcell
xc6 bl blb VSS VDD VSS bitcell
xc7 bl blb VSS VDD VSS bitcell
xc8 bl blb VSS VDD VSS bitcell
xc9 bl blb VSS VDD VSS bitcell
xc10 bl blb VSS VDD VSS bitcell
xc11 bl blb VSS VDD VSS bitcell
xc12 bl blb VSS VDD VSS bitcell
xc13 bl blb VSS VDD VSS bitcell
xc14 bl blb VSS VDD VSS bitcell
xc15 bl blb VSS VDD VSS bitcell

* WIRE AND MONITOR LOADS
* Metal2 at 0.169 fF/um (the kit's routed RC fit, with neighbours) over
* 40 um of bitline is 6.8 fF. The monitor inputs are 4 fF stand-ins.
cwire_bl bl 0 6.8f
cwire_blb blb 0 6.8f
cmon_bl bl 0 4f
cmon_blb blb 0 4f

* Access gates of the other 15 cells of the row
cwl wl 0 120f

* PERIPHERY
xpre bl blb pchb VDDP precharge
xsa bl blb sae q VDD VSS sense_amp
xwd d lclk wen bl blb VDD VSS write_driver

* Q LOAD
cq q 0 20f
xqbuf qbuf q VDD VSS sg13g2_buf_1

* STIMULI
vlclk lclk_s 0 pwl(0 0
+ {t0+0.1n} 0 {t0+0.1n+edge} {vdd} {t0+5.5n} {vdd} {t0+5.5n+edge} 0
+ {t1+0.1n} 0 {t1+0.1n+edge} {vdd} {t1+5.5n} {vdd} {t1+5.5n+edge} 0)
rlclk lclk_s lclk {rsrc}

vpchb pchb_s 0 pwl(0 0
+ {t0} 0 {t0+edge} {vdd} {t0+5.4n} {vdd} {t0+5.4n+edge} 0
+ {t1} 0 {t1+edge} {vdd} {t1+5.4n} {vdd} {t1+5.4n+edge} 0)
rpchb pchb_s pchb {rsrc}

vwl wl_s 0 pwl(0 0
+ {t0+0.45n} 0 {t0+0.45n+edge} {vdd} {t0+5.05n} {vdd} {t0+5.05n+edge} 0
+ {t1+0.45n} 0 {t1+0.45n+edge} {vdd} {t1+5.05n} {vdd} {t1+5.05n+edge} 0)
rwl wl_s wl {rsrc}

vwen wen_s 0 pwl(0 0
+ {t0+0.3n} 0 {t0+0.3n+edge} {vdd} {t0+5.1n} {vdd} {t0+5.1n+edge} 0
+ {t1+0.3n} 0 {t1+0.3n+edge} {vdd} {t1+5.1n} {vdd} {t1+5.1n+edge} 0)
rwen wen_s wen {rsrc}

* no read in this bench
vsae sae 0 0

vd d_s 0 pwl(0 {vdd} {t0+0.3n} {vdd} {t0+0.3n+edge} 0)
rd d_s d {rsrc}

* INITIAL STATE
.ic v(bl)={vdd} v(blb)={vdd} v(q)=0
+ v(xc0.q)=0 v(xc0.qb)={vdd}
+ v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0
+ v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)={vdd} v(xc4.qb)=0
+ v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0
+ v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)={vdd} v(xc8.qb)=0
+ v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)={vdd} v(xc10.qb)=0
+ v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)={vdd} v(xc12.qb)=0
+ v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0
+ v(xc15.q)=0 v(xc15.qb)={vdd}
+ v(xsa.outa)={vdd} v(xsa.outb)={vdd} v(xsa.hold)=0 v(xsa.holdb)={vdd}
+ v(xwd.data)={vdd} v(xwd.datab)=0

.options method=gear reltol=1e-4

.control
set num_threads=1
save bl blb wl xc0.q xc0.qb
tran 5p 20n uic
let vd = v(bl)[0]
let vhalf = 0.5*vd
let dcell = v(xc0.q) - v(xc0.qb)

meas tran twl0 when v(wl)=vhalf rise=1
meas tran twl1 when v(wl)=vhalf rise=2
meas tran flip0 when dcell=0 rise=1
meas tran flip1 when dcell=0 fall=1
let weak_write1_flip_ps = (flip0 - twl0)*1e12
let weak_write0_flip_ps = (flip1 - twl1)*1e12
echo "weak_write1_flip_ps = $&weak_write1_flip_ps"
echo "weak_write0_flip_ps = $&weak_write0_flip_ps"

* state at the end of each high phase, before the wordline falls
meas tran cell_w1 find dcell at=5.95e-9
meas tran cell_w0 find dcell at=15.95e-9
let weak_writes_correct = (cell_w1 gt 0.8*vd) + (cell_w0 lt -0.8*vd)
echo "weak_writes_correct = $&weak_writes_correct"
.endc
.end
