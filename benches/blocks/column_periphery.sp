column periphery block bench
* Cycles of 10 ns from the rising edges t0..t5: write 1, read, write 0,
* read, idle, read. The bench starts in the low phase.

.param t0=1n t1=11n t2=21n t3=31n t4=41n t5=51n
.param edge=0.1n
.param rsrc=200

* SAE delay after the wordline's 50% point, one value a corner, chosen by
* supply and temperature in the control section below
.param tsae=0.3n

* SUPPLIES
* The precharge has its own source so that its charge gives the bitline
* capacitance
vdd VDD 0 {vdd}
vddp VDDP 0 {vdd}
vss VSS 0 0

* COLUMN
* Addressed cell at the far end, 15 cells with their wordlines off
xc0 bl blb wl VDD VSS bitcell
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
+ {t1+0.1n} 0 {t1+0.1n+edge} {vdd} {t1+5.5n} {vdd} {t1+5.5n+edge} 0
+ {t2+0.1n} 0 {t2+0.1n+edge} {vdd} {t2+5.5n} {vdd} {t2+5.5n+edge} 0
+ {t3+0.1n} 0 {t3+0.1n+edge} {vdd} {t3+5.5n} {vdd} {t3+5.5n+edge} 0
+ {t4+0.1n} 0 {t4+0.1n+edge} {vdd} {t4+5.5n} {vdd} {t4+5.5n+edge} 0
+ {t5+0.1n} 0 {t5+0.1n+edge} {vdd} {t5+5.5n} {vdd} {t5+5.5n+edge} 0)
rlclk lclk_s lclk {rsrc}

vpchb pchb_s 0 pwl(0 0
+ {t0} 0 {t0+edge} {vdd} {t0+5.4n} {vdd} {t0+5.4n+edge} 0
+ {t1} 0 {t1+edge} {vdd} {t1+5.4n} {vdd} {t1+5.4n+edge} 0
+ {t2} 0 {t2+edge} {vdd} {t2+5.4n} {vdd} {t2+5.4n+edge} 0
+ {t3} 0 {t3+edge} {vdd} {t3+5.4n} {vdd} {t3+5.4n+edge} 0
+ {t4} 0 {t4+edge} {vdd} {t4+5.4n} {vdd} {t4+5.4n+edge} 0
+ {t5} 0 {t5+edge} {vdd} {t5+5.4n} {vdd} {t5+5.4n+edge} 0)
rpchb pchb_s pchb {rsrc}

* no wordline in the idle cycle
vwl wl_s 0 pwl(0 0
+ {t0+0.45n} 0 {t0+0.45n+edge} {vdd} {t0+5.05n} {vdd} {t0+5.05n+edge} 0
+ {t1+0.45n} 0 {t1+0.45n+edge} {vdd} {t1+5.05n} {vdd} {t1+5.05n+edge} 0
+ {t2+0.45n} 0 {t2+0.45n+edge} {vdd} {t2+5.05n} {vdd} {t2+5.05n+edge} 0
+ {t3+0.45n} 0 {t3+0.45n+edge} {vdd} {t3+5.05n} {vdd} {t3+5.05n+edge} 0
+ {t5+0.45n} 0 {t5+0.45n+edge} {vdd} {t5+5.05n} {vdd} {t5+5.05n+edge} 0)
rwl wl_s wl {rsrc}

vwen wen_s 0 pwl(0 0
+ {t0+0.3n} 0 {t0+0.3n+edge} {vdd} {t0+5.1n} {vdd} {t0+5.1n+edge} 0
+ {t2+0.3n} 0 {t2+0.3n+edge} {vdd} {t2+5.1n} {vdd} {t2+5.1n+edge} 0)
rwen wen_s wen {rsrc}

* SAE 50% point at the wordline's 50% point plus tsae (wordline 50% near tk+0.525 ns)
vsae sae_s 0 pwl(0 0
+ {t1+0.475n+tsae} 0 {t1+0.475n+tsae+edge} {vdd} {t1+5.2n} {vdd} {t1+5.2n+edge} 0
+ {t3+0.475n+tsae} 0 {t3+0.475n+tsae+edge} {vdd} {t3+5.2n} {vdd} {t3+5.2n+edge} 0
+ {t5+0.475n+tsae} 0 {t5+0.475n+tsae+edge} {vdd} {t5+5.2n} {vdd} {t5+5.2n+edge} 0)
rsae sae_s sae {rsrc}

* D flips 0.3 ns after each write's rising edge, while the latch holds
vd d_s 0 pwl(0 {vdd}
+ {t0+0.3n} {vdd} {t0+0.3n+edge} 0
+ {t2+0.3n} 0 {t2+0.3n+edge} {vdd})
rd d_s d {rsrc}

* Corner probe for the SAE table only, connected to nothing
btemp temp 0 v=temper
rtemp temp 0 1meg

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
save bl blb wl sae q pchb i(vddp) temp xc0.q xc0.qb

* SAE TABLE
tran 1p 2p uic
let celsius = v(temp)[0]
let vd = v(bl)[0]
if vd lt 1.14
  if celsius lt 0
    alterparam tsae=0.22n
  else
    alterparam tsae=0.28n
  end
else
  if vd gt 1.26
    if celsius lt 0
      alterparam tsae=0.12n
    else
      alterparam tsae=0.17n
    end
  else
    alterparam tsae=0.18n
  end
end
reset

tran 5p 60n uic
let vd = v(bl)[0]
let v80 = 0.8*vd
let v30 = 0.3*vd
let vhalf = 0.5*vd
let v98 = 0.98*vd
let t0 = 1e-9
let t1 = 11e-9
let t2 = 21e-9
let t3 = 31e-9
let t4 = 41e-9
let t5 = 51e-9
let dbl = v(bl) - v(blb)
let dcell = v(xc0.q) - v(xc0.qb)

* WORDLINE AND SAE TIMES
meas tran twl0 when v(wl)=vhalf rise=1
meas tran twl1 when v(wl)=vhalf rise=2
meas tran twl2 when v(wl)=vhalf rise=3
meas tran twl3 when v(wl)=vhalf rise=4
meas tran twl5 when v(wl)=vhalf rise=5
meas tran tsae1 when v(sae)=vhalf rise=1
meas tran tsae3 when v(sae)=vhalf rise=2
meas tran tsae5 when v(sae)=vhalf rise=3

* HEALTHY READ FALL
meas tran r1_80 when v(blb)=v80 fall=1 td=$&t1
meas tran r1_30 when v(blb)=v30 fall=1 td=$&t1
meas tran r3_80 when v(bl)=v80 fall=1 td=$&t3
meas tran r3_30 when v(bl)=v30 fall=1 td=$&t3
let th_blb_ps = (r1_30 - r1_80)*1e12
let th_bl_ps = (r3_30 - r3_80)*1e12
echo "th_blb_ps = $&th_blb_ps"
echo "th_bl_ps = $&th_bl_ps"

* DIFFERENTIAL AFTER THE WORDLINE
let ta = twl1 + 0.25e-9
let tb = twl1 + 0.4e-9
let tc = twl1 + 0.6e-9
meas tran dv25 find dbl at=$&ta
meas tran dv40 find dbl at=$&tb
meas tran dv60 find dbl at=$&tc
meas tran dvsae1 find dbl at=$&tsae1
meas tran dvsae3 find dbl at=$&tsae3
let dv25_mv = dv25*1000
let dv40_mv = dv40*1000
let dv60_mv = dv60*1000
let dv_sae_mv = min(dvsae1, -dvsae3)*1000
let sae_after_wl_ps = (tsae1 - twl1)*1e12
echo "dv25_mv = $&dv25_mv"
echo "dv40_mv = $&dv40_mv"
echo "dv60_mv = $&dv60_mv"
echo "sae_after_wl_ps = $&sae_after_wl_ps"
echo "dv_sae_mv = $&dv_sae_mv"

* SAE TO Q
meas tran tq1 when v(q)=vhalf rise=1 td=$&t1
meas tran tq3 when v(q)=vhalf fall=1 td=$&t3
let sae_q_rise_ps = (tq1 - tsae1)*1e12
let sae_q_fall_ps = (tq3 - tsae3)*1e12
echo "sae_to_q_rise_ps = $&sae_q_rise_ps"
echo "sae_to_q_fall_ps = $&sae_q_fall_ps"

* KICKBACK ON THE BITLINE THAT STAYS HIGH
let k1a = tsae1 - 0.1e-9
let k1b = tsae1 + 0.6e-9
meas tran kb1_ref find v(bl) at=$&k1a
meas tran kb1_min min v(bl) from=$&k1a to=$&k1b
meas tran kb1_max max v(bl) from=$&k1a to=$&k1b
let k3a = tsae3 - 0.1e-9
let k3b = tsae3 + 0.6e-9
meas tran kb3_ref find v(blb) at=$&k3a
meas tran kb3_min min v(blb) from=$&k3a to=$&k3b
meas tran kb3_max max v(blb) from=$&k3a to=$&k3b
let kick1 = max(kb1_ref - kb1_min, kb1_max - kb1_ref)
let kick3 = max(kb3_ref - kb3_min, kb3_max - kb3_ref)
let kickback_mv = max(kick1, kick3)*1000
echo "kickback_mv = $&kickback_mv"

* WRITE FALL
meas tran w0_80 when v(blb)=v80 fall=1 td=$&t0
meas tran w0_30 when v(blb)=v30 fall=1 td=$&t0
meas tran w2_80 when v(bl)=v80 fall=1 td=$&t2
meas tran w2_30 when v(bl)=v30 fall=1 td=$&t2
let write_fall_blb_ps = (w0_30 - w0_80)*1e12
let write_fall_bl_ps = (w2_30 - w2_80)*1e12
let write_fall_ratio = max(write_fall_blb_ps, write_fall_bl_ps)/min(th_blb_ps, th_bl_ps)
echo "write_fall_blb_ps = $&write_fall_blb_ps"
echo "write_fall_bl_ps = $&write_fall_bl_ps"
echo "write_fall_ratio = $&write_fall_ratio"

* WRITE FLIP FROM THE WORDLINE
meas tran flip0 when dcell=0 rise=1 td=$&t0
meas tran flip2 when dcell=0 fall=1 td=$&t2
let write1_flip_ps = (flip0 - twl0)*1e12
let write0_flip_ps = (flip2 - twl2)*1e12
echo "write1_flip_ps = $&write1_flip_ps"
echo "write0_flip_ps = $&write0_flip_ps"

* PRECHARGE AFTER THE FALLING EDGE
let f0 = t0 + 5e-9
let f1 = t1 + 5e-9
let f2 = t2 + 5e-9
let f3 = t3 + 5e-9
let f5 = t5 + 5e-9
meas tran p0 when v(blb)=v98 rise=1 td=$&f0
meas tran p1 when v(blb)=v98 rise=1 td=$&f1
meas tran p2 when v(bl)=v98 rise=1 td=$&f2
meas tran p3 when v(bl)=v98 rise=1 td=$&f3
meas tran p5 when v(bl)=v98 rise=1 td=$&f5
meas tran pchb1 when v(pchb)=vhalf fall=1 td=$&f1
let precharge_after_write_ps = max(p0 - f0, p2 - f2)*1e12
let precharge_after_read_ps = max(max(p1 - f1, p3 - f3), p5 - f5)*1e12
let precharge_from_pchb_ps = (p1 - pchb1)*1e12
echo "precharge_after_write_ps = $&precharge_after_write_ps"
echo "precharge_after_read_ps = $&precharge_after_read_ps"
echo "precharge_from_pchb_ps = $&precharge_from_pchb_ps"

* BITLINE CAPACITANCE FROM THE PRECHARGE CHARGE
* In the low phase after the first read every charge from VDDP lands on
* BL and BLB, which have nearly equal loads
meas tran qpre integ i(vddp) from=$&f1 to=$&t2
meas tran bl_s find v(bl) at=$&f1
meas tran blb_s find v(blb) at=$&f1
meas tran bl_e find v(bl) at=$&t2
meas tran blb_e find v(blb) at=$&t2
let bitline_cap_ff = -qpre/((bl_e - bl_s) + (blb_e - blb_s))*1e15
echo "bitline_cap_ff = $&bitline_cap_ff"

* Q THROUGH EVERY CYCLE
let e0 = t1 - 0.1e-9
meas tran q_w1_max max v(q) from=0.2e-9 to=$&e0
meas tran q_w0_min min v(q) from=$&t2 to=$&t3
meas tran q_idle_max max v(q) from=$&t4 to=$&t5
let r1 = t1 + 4.9e-9
let r3 = t3 + 4.9e-9
let r5 = t5 + 4.9e-9
meas tran q_r1 find v(q) at=$&r1
meas tran q_r3 find v(q) at=$&r3
meas tran q_r5 find v(q) at=$&r5
let q_hold_ok = (q_w1_max lt 0.1*vd) & (q_w0_min gt 0.9*vd) & (q_idle_max lt 0.1*vd)
let reads_correct = (q_r1 gt 0.9*vd) + (q_r3 lt 0.1*vd) + (q_r5 lt 0.1*vd)
echo "q_hold_ok = $&q_hold_ok"
echo "reads_correct = $&reads_correct"

* CELL STATE AFTER EACH WRITE
let c0 = t0 + 5.3e-9
let c2 = t2 + 5.3e-9
meas tran cell_w1 find dcell at=$&c0
meas tran cell_w0 find dcell at=$&c2
let writes_correct = (cell_w1 gt 0.8*vd) + (cell_w0 lt -0.8*vd)
echo "writes_correct = $&writes_correct"
.endc
.end
