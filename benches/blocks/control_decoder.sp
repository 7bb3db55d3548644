control and row decoder timing

* SUPPLY
vdd vdd 0 {vdd}

* STIMULI
* cycles: read 15, read 14, read 15, write 14, write 15, idle, read 15
vclk clks 0 pwl(0 0 0.950n 0 1.050n {vdd} 5.950n {vdd} 6.050n 0 10.950n 0 11.050n {vdd} 15.950n {vdd} 16.050n 0 20.950n 0 21.050n {vdd} 25.950n {vdd} 26.050n 0 30.950n 0 31.050n {vdd} 35.950n {vdd} 36.050n 0 40.950n 0 41.050n {vdd} 45.950n {vdd} 46.050n 0 50.950n 0 51.050n {vdd} 55.950n {vdd} 56.050n 0 60.950n 0 61.050n {vdd} 65.950n {vdd} 66.050n 0)
rclk clks clk 500
ven ens 0 pwl(0 {vdd} 41.300n {vdd} 41.400n 0 51.300n 0 51.400n {vdd})
ren ens en 500
vwe wes 0 pwl(0 0 21.300n 0 21.400n {vdd} 41.300n {vdd} 41.400n 0)
rwe wes we 500
va0 a0s 0 pwl(0 {vdd} 1.300n {vdd} 1.400n 0 11.300n 0 11.400n {vdd} 21.300n {vdd} 21.400n 0 31.300n 0 31.400n {vdd} 41.300n {vdd} 41.400n 0 51.300n 0 51.400n {vdd})
ra0 a0s a0 500
va1 a1s 0 pwl(0 {vdd} 41.300n {vdd} 41.400n 0 51.300n 0 51.400n {vdd})
ra1 a1s a1 500
va2 a2s 0 pwl(0 {vdd} 41.300n {vdd} 41.400n 0 51.300n 0 51.400n {vdd})
ra2 a2s a2 500
va3 a3s 0 pwl(0 {vdd} 41.300n {vdd} 41.400n 0 51.300n 0 51.400n {vdd})
ra3 a3s a3 500

* BLOCKS
xctl clk en we a0 a1 a2 a3 al0 al1 al2 al3 lclk wlen pchb sae wen rd arm clr eclk vdd 0 vdd control
xdec al0 al1 al2 al3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

* STROBE LOADS
* 16 columns each, gates plus about 50 um of wire
csae sae 0 75f
cpchb pchb 0 75f
cwen wen 0 60f
carm arm 0 60f
cclr clr 0 60f
clclk lclk 0 60f
ceclk eclk 0 60f
crd rd 0 40f
cwlen wlen 0 10f
cal0 al0 0 5f
cal1 al1 0 5f
cal2 al2 0 5f
cal3 al3 0 5f

* ROWS 0 TO 14
* 16 bitcells of access gates (152 fF) and 40 um of wire each
cwl0 wl0 0 160f
cwl1 wl1 0 160f
cwl2 wl2 0 160f
cwl3 wl3 0 160f
cwl4 wl4 0 160f
cwl5 wl5 0 160f
cwl6 wl6 0 160f
cwl7 wl7 0 160f
cwl8 wl8 0 160f
cwl9 wl9 0 160f
cwl10 wl10 0 160f
cwl11 wl11 0 160f
cwl12 wl12 0 160f
cwl13 wl13 0 160f
cwl14 wl14 0 160f

* ROW 15
* 40 um of wordline in four pieces of 10 um (9 ohm, 2 fF), four cells at each joint
rw15_1 wl15 wl15_1 9
cw15_1 wl15_1 0 2f
rw15_2 wl15_1 wl15_2 9
cw15_2 wl15_2 0 2f
rw15_3 wl15_2 wl15_3 9
cw15_3 wl15_3 0 2f
rw15_4 wl15_3 wl15f 9
cw15_4 wl15f 0 2f
xcell0 blx blx wl15_1 vdd 0 bitcell
xcell1 blx blx wl15_1 vdd 0 bitcell
xcell2 blx blx wl15_1 vdd 0 bitcell
xcell3 blx blx wl15_1 vdd 0 bitcell
xcell4 blx blx wl15_2 vdd 0 bitcell
xcell5 blx blx wl15_2 vdd 0 bitcell
xcell6 blx blx wl15_2 vdd 0 bitcell
xcell7 blx blx wl15_2 vdd 0 bitcell
xcell8 blx blx wl15_3 vdd 0 bitcell
xcell9 blx blx wl15_3 vdd 0 bitcell
xcell10 blx blx wl15_3 vdd 0 bitcell
xcell11 blx blx wl15_3 vdd 0 bitcell
xcell12 blx blx wl15f vdd 0 bitcell
xcell13 blx blx wl15f vdd 0 bitcell
xcell14 blx blx wl15f vdd 0 bitcell
xcell15 bl blb wl15f vdd 0 bitcell
* bitlines of the load cells held at the supply
rblx blx vdd 1

* SENSED COLUMN
* far-end cell on 25 fF bitlines, with a precharge pair standing in for the precharge block
cbl bl 0 25f
cblb blb 0 25f
xpbl bl pchb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpblb blb pchb vdd vdd sg13_lv_pmos w=1u l=0.13u

* INITIAL STATE
.ic v(bl)={vdd} v(blb)={vdd}
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)=0 v(xcell15.qb)={vdd}
.ic v(xctl.enx)=0 v(xctl.enl)={vdd}
.ic v(xctl.wex)={vdd} v(xctl.wel)=0
.ic v(xctl.a0x)=0 v(al0)={vdd}
.ic v(xctl.a1x)=0 v(al1)={vdd}
.ic v(xctl.a2x)=0 v(al2)={vdd}
.ic v(xctl.a3x)=0 v(al3)={vdd}
.ic v(xctl.rwl)=0 v(xctl.quiet)={vdd} v(xctl.lclkn)={vdd} v(lclk)=0 v(clr)={vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
save clk lclk wlen pchb sae wen rd clr eclk bl blb vdd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15f
tran 5p 71n

let vd = vecmax(v(vdd))
let half = vd/2
let tenth = vd/10
let high = 0.9*vd

* WORDLINE TIMING
let t_wl_max = 0
meas tran t_wl1 trig v(clk) val=$&half rise=1 targ v(wl15f) val=$&half rise=1 td=0.5n
let t_wl_max = t_wl_max + (t_wl1 - t_wl_max)*(t_wl1 gt t_wl_max)
meas tran t_wl2 trig v(clk) val=$&half rise=2 targ v(wl14) val=$&half rise=1 td=10.5n
let t_wl_max = t_wl_max + (t_wl2 - t_wl_max)*(t_wl2 gt t_wl_max)
meas tran t_wl3 trig v(clk) val=$&half rise=3 targ v(wl15f) val=$&half rise=1 td=20.5n
let t_wl_max = t_wl_max + (t_wl3 - t_wl_max)*(t_wl3 gt t_wl_max)
meas tran t_wl4 trig v(clk) val=$&half rise=4 targ v(wl14) val=$&half rise=1 td=30.5n
let t_wl_max = t_wl_max + (t_wl4 - t_wl_max)*(t_wl4 gt t_wl_max)
meas tran t_wl5 trig v(clk) val=$&half rise=5 targ v(wl15f) val=$&half rise=1 td=40.5n
let t_wl_max = t_wl_max + (t_wl5 - t_wl_max)*(t_wl5 gt t_wl_max)
meas tran t_wl7 trig v(clk) val=$&half rise=7 targ v(wl15f) val=$&half rise=1 td=60.5n
let t_wl_max = t_wl_max + (t_wl7 - t_wl_max)*(t_wl7 gt t_wl_max)
let clk_to_wl15_ns = t_wl1*1e9
let clk_to_wl_worst_ns = t_wl_max*1e9
echo "clk_to_wl15_ns = $&clk_to_wl15_ns"
echo "clk_to_wl_worst_ns = $&clk_to_wl_worst_ns"

* UNSELECTED ROWS
let unsel_peak = 0
let pk = 0
meas tran p max v(wl0) from=1.0n to=10.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl0) from=11.0n to=20.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl0) from=21.0n to=30.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl0) from=31.0n to=40.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl0) from=41.0n to=50.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl0) from=51.0n to=60.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl0) from=61.0n to=70.9n
let pk = pk + (p - pk)*(p gt pk)
let peak_wl0_mv = pk*1e3
echo "peak_wl0_mv = $&peak_wl0_mv"
let unsel_peak = unsel_peak + (pk - unsel_peak)*(pk gt unsel_peak)
let pk = 0
meas tran p max v(wl1) from=1.0n to=10.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl1) from=11.0n to=20.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl1) from=21.0n to=30.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl1) from=31.0n to=40.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl1) from=41.0n to=50.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl1) from=51.0n to=60.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl1) from=61.0n to=70.9n
let pk = pk + (p - pk)*(p gt pk)
let peak_wl1_mv = pk*1e3
echo "peak_wl1_mv = $&peak_wl1_mv"
let unsel_peak = unsel_peak + (pk - unsel_peak)*(pk gt unsel_peak)
let pk = 0
meas tran p max v(wl2) from=1.0n to=10.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl2) from=11.0n to=20.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl2) from=21.0n to=30.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl2) from=31.0n to=40.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl2) from=41.0n to=50.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl2) from=51.0n to=60.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl2) from=61.0n to=70.9n
let pk = pk + (p - pk)*(p gt pk)
let peak_wl2_mv = pk*1e3
echo "peak_wl2_mv = $&peak_wl2_mv"
let unsel_peak = unsel_peak + (pk - unsel_peak)*(pk gt unsel_peak)
let pk = 0
meas tran p max v(wl3) from=1.0n to=10.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl3) from=11.0n to=20.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl3) from=21.0n to=30.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl3) from=31.0n to=40.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl3) from=41.0n to=50.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl3) from=51.0n to=60.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl3) from=61.0n to=70.9n
let pk = pk + (p - pk)*(p gt pk)
let peak_wl3_mv = pk*1e3
echo "peak_wl3_mv = $&peak_wl3_mv"
let unsel_peak = unsel_peak + (pk - unsel_peak)*(pk gt unsel_peak)
let pk = 0
meas tran p max v(wl4) from=1.0n to=10.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl4) from=11.0n to=20.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl4) from=21.0n to=30.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl4) from=31.0n to=40.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl4) from=41.0n to=50.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl4) from=51.0n to=60.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl4) from=61.0n to=70.9n
let pk = pk + (p - pk)*(p gt pk)
let peak_wl4_mv = pk*1e3
echo "peak_wl4_mv = $&peak_wl4_mv"
let unsel_peak = unsel_peak + (pk - unsel_peak)*(pk gt unsel_peak)
let pk = 0
meas tran p max v(wl5) from=1.0n to=10.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl5) from=11.0n to=20.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl5) from=21.0n to=30.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl5) from=31.0n to=40.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl5) from=41.0n to=50.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl5) from=51.0n to=60.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl5) from=61.0n to=70.9n
let pk = pk + (p - pk)*(p gt pk)
let peak_wl5_mv = pk*1e3
echo "peak_wl5_mv = $&peak_wl5_mv"
let unsel_peak = unsel_peak + (pk - unsel_peak)*(pk gt unsel_peak)
let pk = 0
meas tran p max v(wl6) from=1.0n to=10.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl6) from=11.0n to=20.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl6) from=21.0n to=30.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl6) from=31.0n to=40.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl6) from=41.0n to=50.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl6) from=51.0n to=60.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl6) from=61.0n to=70.9n
let pk = pk + (p - pk)*(p gt pk)
let peak_wl6_mv = pk*1e3
echo "peak_wl6_mv = $&peak_wl6_mv"
let unsel_peak = unsel_peak + (pk - unsel_peak)*(pk gt unsel_peak)
let pk = 0
meas tran p max v(wl7) from=1.0n to=10.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl7) from=11.0n to=20.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl7) from=21.0n to=30.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl7) from=31.0n to=40.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl7) from=41.0n to=50.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl7) from=51.0n to=60.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl7) from=61.0n to=70.9n
let pk = pk + (p - pk)*(p gt pk)
let peak_wl7_mv = pk*1e3
echo "peak_wl7_mv = $&peak_wl7_mv"
let unsel_peak = unsel_peak + (pk - unsel_peak)*(pk gt unsel_peak)
let pk = 0
meas tran p max v(wl8) from=1.0n to=10.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl8) from=11.0n to=20.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl8) from=21.0n to=30.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl8) from=31.0n to=40.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl8) from=41.0n to=50.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl8) from=51.0n to=60.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl8) from=61.0n to=70.9n
let pk = pk + (p - pk)*(p gt pk)
let peak_wl8_mv = pk*1e3
echo "peak_wl8_mv = $&peak_wl8_mv"
let unsel_peak = unsel_peak + (pk - unsel_peak)*(pk gt unsel_peak)
let pk = 0
meas tran p max v(wl9) from=1.0n to=10.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl9) from=11.0n to=20.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl9) from=21.0n to=30.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl9) from=31.0n to=40.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl9) from=41.0n to=50.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl9) from=51.0n to=60.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl9) from=61.0n to=70.9n
let pk = pk + (p - pk)*(p gt pk)
let peak_wl9_mv = pk*1e3
echo "peak_wl9_mv = $&peak_wl9_mv"
let unsel_peak = unsel_peak + (pk - unsel_peak)*(pk gt unsel_peak)
let pk = 0
meas tran p max v(wl10) from=1.0n to=10.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl10) from=11.0n to=20.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl10) from=21.0n to=30.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl10) from=31.0n to=40.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl10) from=41.0n to=50.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl10) from=51.0n to=60.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl10) from=61.0n to=70.9n
let pk = pk + (p - pk)*(p gt pk)
let peak_wl10_mv = pk*1e3
echo "peak_wl10_mv = $&peak_wl10_mv"
let unsel_peak = unsel_peak + (pk - unsel_peak)*(pk gt unsel_peak)
let pk = 0
meas tran p max v(wl11) from=1.0n to=10.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl11) from=11.0n to=20.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl11) from=21.0n to=30.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl11) from=31.0n to=40.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl11) from=41.0n to=50.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl11) from=51.0n to=60.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl11) from=61.0n to=70.9n
let pk = pk + (p - pk)*(p gt pk)
let peak_wl11_mv = pk*1e3
echo "peak_wl11_mv = $&peak_wl11_mv"
let unsel_peak = unsel_peak + (pk - unsel_peak)*(pk gt unsel_peak)
let pk = 0
meas tran p max v(wl12) from=1.0n to=10.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl12) from=11.0n to=20.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl12) from=21.0n to=30.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl12) from=31.0n to=40.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl12) from=41.0n to=50.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl12) from=51.0n to=60.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl12) from=61.0n to=70.9n
let pk = pk + (p - pk)*(p gt pk)
let peak_wl12_mv = pk*1e3
echo "peak_wl12_mv = $&peak_wl12_mv"
let unsel_peak = unsel_peak + (pk - unsel_peak)*(pk gt unsel_peak)
let pk = 0
meas tran p max v(wl13) from=1.0n to=10.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl13) from=11.0n to=20.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl13) from=21.0n to=30.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl13) from=31.0n to=40.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl13) from=41.0n to=50.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl13) from=51.0n to=60.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl13) from=61.0n to=70.9n
let pk = pk + (p - pk)*(p gt pk)
let peak_wl13_mv = pk*1e3
echo "peak_wl13_mv = $&peak_wl13_mv"
let unsel_peak = unsel_peak + (pk - unsel_peak)*(pk gt unsel_peak)
let pk = 0
meas tran p max v(wl14) from=1.0n to=10.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl14) from=21.0n to=30.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl14) from=41.0n to=50.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl14) from=51.0n to=60.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl14) from=61.0n to=70.9n
let pk = pk + (p - pk)*(p gt pk)
let peak_wl14_mv = pk*1e3
echo "peak_wl14_mv = $&peak_wl14_mv"
let unsel_peak = unsel_peak + (pk - unsel_peak)*(pk gt unsel_peak)
let pk = 0
meas tran p max v(wl15f) from=11.0n to=20.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl15f) from=31.0n to=40.9n
let pk = pk + (p - pk)*(p gt pk)
meas tran p max v(wl15f) from=51.0n to=60.9n
let pk = pk + (p - pk)*(p gt pk)
let peak_wl15_mv = pk*1e3
echo "peak_wl15_mv = $&peak_wl15_mv"
let unsel_peak = unsel_peak + (pk - unsel_peak)*(pk gt unsel_peak)
let unselected_peak_mv = unsel_peak*1e3
echo "unselected_peak_mv = $&unselected_peak_mv"

* ROWS WHEN THE LATCHES OPEN
let wl_open = 0
let lclk_late = 0
meas tran tl when v(lclk)=$&half fall=1 td=5.8n
meas tran tc when v(clk)=$&half fall=1
let lclk_late = lclk_late + (tl - tc - lclk_late)*((tl - tc) gt lclk_late)
meas tran v find v(wl0) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl1) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl2) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl3) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl4) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl5) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl6) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl7) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl8) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl9) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl10) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl11) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl12) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl13) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl14) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl15f) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran tl when v(lclk)=$&half fall=1 td=15.8n
meas tran tc when v(clk)=$&half fall=2
let lclk_late = lclk_late + (tl - tc - lclk_late)*((tl - tc) gt lclk_late)
meas tran v find v(wl0) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl1) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl2) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl3) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl4) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl5) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl6) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl7) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl8) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl9) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl10) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl11) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl12) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl13) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl14) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl15f) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran tl when v(lclk)=$&half fall=1 td=25.8n
meas tran tc when v(clk)=$&half fall=3
let lclk_late = lclk_late + (tl - tc - lclk_late)*((tl - tc) gt lclk_late)
meas tran v find v(wl0) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl1) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl2) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl3) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl4) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl5) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl6) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl7) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl8) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl9) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl10) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl11) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl12) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl13) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl14) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl15f) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran tl when v(lclk)=$&half fall=1 td=35.8n
meas tran tc when v(clk)=$&half fall=4
let lclk_late = lclk_late + (tl - tc - lclk_late)*((tl - tc) gt lclk_late)
meas tran v find v(wl0) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl1) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl2) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl3) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl4) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl5) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl6) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl7) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl8) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl9) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl10) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl11) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl12) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl13) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl14) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl15f) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran tl when v(lclk)=$&half fall=1 td=45.8n
meas tran tc when v(clk)=$&half fall=5
let lclk_late = lclk_late + (tl - tc - lclk_late)*((tl - tc) gt lclk_late)
meas tran v find v(wl0) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl1) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl2) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl3) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl4) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl5) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl6) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl7) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl8) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl9) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl10) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl11) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl12) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl13) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl14) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl15f) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran tl when v(lclk)=$&half fall=1 td=55.8n
meas tran tc when v(clk)=$&half fall=6
let lclk_late = lclk_late + (tl - tc - lclk_late)*((tl - tc) gt lclk_late)
meas tran v find v(wl0) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl1) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl2) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl3) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl4) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl5) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl6) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl7) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl8) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl9) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl10) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl11) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl12) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl13) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl14) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl15f) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran tl when v(lclk)=$&half fall=1 td=65.8n
meas tran tc when v(clk)=$&half fall=7
let lclk_late = lclk_late + (tl - tc - lclk_late)*((tl - tc) gt lclk_late)
meas tran v find v(wl0) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl1) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl2) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl3) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl4) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl5) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl6) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl7) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl8) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl9) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl10) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl11) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl12) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl13) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl14) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
meas tran v find v(wl15f) at=$&tl
let wl_open = wl_open + (v - wl_open)*(v gt wl_open)
let wl_at_lclk_fall_mv = wl_open*1e3
let clkfall_to_lclk_ns = lclk_late*1e9
echo "wl_at_lclk_fall_mv = $&wl_at_lclk_fall_mv"
echo "clkfall_to_lclk_ns = $&clkfall_to_lclk_ns"

* PRECHARGE AGAINST ROWS
* PCHB is taken as falling when it leaves 0.9 VDD, where the precharge PMOS is still off
let pchb_margin = 1
let pchb_late = 0
meas tran tw when v(wl15f)=$&tenth fall=1 td=6.0n
meas tran tp when v(pchb)=$&high fall=1 td=6.0n
meas tran tp50 when v(pchb)=$&half fall=1 td=6.0n
let pchb_margin = pchb_margin + (tp - tw - pchb_margin)*((tp - tw) lt pchb_margin)
let pchb_late = pchb_late + (tp50 - 6.0e-9 - pchb_late)*((tp50 - 6.0e-9) gt pchb_late)
meas tran tw when v(wl14)=$&tenth fall=1 td=16.0n
meas tran tp when v(pchb)=$&high fall=1 td=16.0n
meas tran tp50 when v(pchb)=$&half fall=1 td=16.0n
let pchb_margin = pchb_margin + (tp - tw - pchb_margin)*((tp - tw) lt pchb_margin)
let pchb_late = pchb_late + (tp50 - 16.0e-9 - pchb_late)*((tp50 - 16.0e-9) gt pchb_late)
meas tran tw when v(wl15f)=$&tenth fall=1 td=26.0n
meas tran tp when v(pchb)=$&high fall=1 td=26.0n
meas tran tp50 when v(pchb)=$&half fall=1 td=26.0n
let pchb_margin = pchb_margin + (tp - tw - pchb_margin)*((tp - tw) lt pchb_margin)
let pchb_late = pchb_late + (tp50 - 26.0e-9 - pchb_late)*((tp50 - 26.0e-9) gt pchb_late)
meas tran tw when v(wl14)=$&tenth fall=1 td=36.0n
meas tran tp when v(pchb)=$&high fall=1 td=36.0n
meas tran tp50 when v(pchb)=$&half fall=1 td=36.0n
let pchb_margin = pchb_margin + (tp - tw - pchb_margin)*((tp - tw) lt pchb_margin)
let pchb_late = pchb_late + (tp50 - 36.0e-9 - pchb_late)*((tp50 - 36.0e-9) gt pchb_late)
meas tran tw when v(wl15f)=$&tenth fall=1 td=46.0n
meas tran tp when v(pchb)=$&high fall=1 td=46.0n
meas tran tp50 when v(pchb)=$&half fall=1 td=46.0n
let pchb_margin = pchb_margin + (tp - tw - pchb_margin)*((tp - tw) lt pchb_margin)
let pchb_late = pchb_late + (tp50 - 46.0e-9 - pchb_late)*((tp50 - 46.0e-9) gt pchb_late)
meas tran tw when v(wl15f)=$&tenth fall=1 td=66.0n
meas tran tp when v(pchb)=$&high fall=1 td=66.0n
meas tran tp50 when v(pchb)=$&half fall=1 td=66.0n
let pchb_margin = pchb_margin + (tp - tw - pchb_margin)*((tp - tw) lt pchb_margin)
let pchb_late = pchb_late + (tp50 - 66.0e-9 - pchb_late)*((tp50 - 66.0e-9) gt pchb_late)
let wl_low_to_pchb_ps = pchb_margin*1e12
let clkfall_to_pchb_ns = pchb_late*1e9
echo "wl_low_to_pchb_ps = $&wl_low_to_pchb_ps"
echo "clkfall_to_pchb_ns = $&clkfall_to_pchb_ns"

* RISING EDGE ORDER
let lead_pchb = 1
let lead_clr = 1
let lclk_rise = 0
meas tran tw when v(wl15f)=$&tenth rise=1 td=0.5n
meas tran tp when v(pchb)=$&high rise=1 td=0.5n
meas tran tc when v(clr)=$&tenth fall=1 td=0.5n
meas tran tl when v(lclk)=$&half rise=1 td=0.5n
let lead_pchb = lead_pchb + (tw - tp - lead_pchb)*((tw - tp) lt lead_pchb)
let lead_clr = lead_clr + (tw - tc - lead_clr)*((tw - tc) lt lead_clr)
let lclk_rise = lclk_rise + (tl - 1.0e-9 - lclk_rise)*((tl - 1.0e-9) gt lclk_rise)
meas tran tw when v(wl14)=$&tenth rise=1 td=10.5n
meas tran tp when v(pchb)=$&high rise=1 td=10.5n
meas tran tc when v(clr)=$&tenth fall=1 td=10.5n
meas tran tl when v(lclk)=$&half rise=1 td=10.5n
let lead_pchb = lead_pchb + (tw - tp - lead_pchb)*((tw - tp) lt lead_pchb)
let lead_clr = lead_clr + (tw - tc - lead_clr)*((tw - tc) lt lead_clr)
let lclk_rise = lclk_rise + (tl - 11.0e-9 - lclk_rise)*((tl - 11.0e-9) gt lclk_rise)
meas tran tw when v(wl15f)=$&tenth rise=1 td=20.5n
meas tran tp when v(pchb)=$&high rise=1 td=20.5n
meas tran tc when v(clr)=$&tenth fall=1 td=20.5n
meas tran tl when v(lclk)=$&half rise=1 td=20.5n
let lead_pchb = lead_pchb + (tw - tp - lead_pchb)*((tw - tp) lt lead_pchb)
let lead_clr = lead_clr + (tw - tc - lead_clr)*((tw - tc) lt lead_clr)
let lclk_rise = lclk_rise + (tl - 21.0e-9 - lclk_rise)*((tl - 21.0e-9) gt lclk_rise)
meas tran tw when v(wl14)=$&tenth rise=1 td=30.5n
meas tran tp when v(pchb)=$&high rise=1 td=30.5n
meas tran tc when v(clr)=$&tenth fall=1 td=30.5n
meas tran tl when v(lclk)=$&half rise=1 td=30.5n
let lead_pchb = lead_pchb + (tw - tp - lead_pchb)*((tw - tp) lt lead_pchb)
let lead_clr = lead_clr + (tw - tc - lead_clr)*((tw - tc) lt lead_clr)
let lclk_rise = lclk_rise + (tl - 31.0e-9 - lclk_rise)*((tl - 31.0e-9) gt lclk_rise)
meas tran tw when v(wl15f)=$&tenth rise=1 td=40.5n
meas tran tp when v(pchb)=$&high rise=1 td=40.5n
meas tran tc when v(clr)=$&tenth fall=1 td=40.5n
meas tran tl when v(lclk)=$&half rise=1 td=40.5n
let lead_pchb = lead_pchb + (tw - tp - lead_pchb)*((tw - tp) lt lead_pchb)
let lead_clr = lead_clr + (tw - tc - lead_clr)*((tw - tc) lt lead_clr)
let lclk_rise = lclk_rise + (tl - 41.0e-9 - lclk_rise)*((tl - 41.0e-9) gt lclk_rise)
meas tran tw when v(wl15f)=$&tenth rise=1 td=60.5n
meas tran tp when v(pchb)=$&high rise=1 td=60.5n
meas tran tc when v(clr)=$&tenth fall=1 td=60.5n
meas tran tl when v(lclk)=$&half rise=1 td=60.5n
let lead_pchb = lead_pchb + (tw - tp - lead_pchb)*((tw - tp) lt lead_pchb)
let lead_clr = lead_clr + (tw - tc - lead_clr)*((tw - tc) lt lead_clr)
let lclk_rise = lclk_rise + (tl - 61.0e-9 - lclk_rise)*((tl - 61.0e-9) gt lclk_rise)
let pchb_lead_wl_ps = lead_pchb*1e12
let clr_lead_wl_ps = lead_clr*1e12
let clk_to_lclk_ps = lclk_rise*1e12
echo "pchb_lead_wl_ps = $&pchb_lead_wl_ps"
echo "clr_lead_wl_ps = $&clr_lead_wl_ps"
echo "clk_to_lclk_ps = $&clk_to_lclk_ps"

* SENSE TIMING
let sae_late = 0
let dv_min = 10
meas tran ts when v(sae)=$&half rise=1 td=0.5n
let sae_late = sae_late + (ts - 1.0e-9 - sae_late)*((ts - 1.0e-9) gt sae_late)
meas tran vb find v(bl) at=$&ts
meas tran vbb find v(blb) at=$&ts
let dv_min = dv_min + (vbb - vb - dv_min)*((vbb - vb) lt dv_min)
meas tran ts when v(sae)=$&half rise=1 td=10.5n
let sae_late = sae_late + (ts - 11.0e-9 - sae_late)*((ts - 11.0e-9) gt sae_late)
meas tran ts when v(sae)=$&half rise=1 td=20.5n
let sae_late = sae_late + (ts - 21.0e-9 - sae_late)*((ts - 21.0e-9) gt sae_late)
meas tran vb find v(bl) at=$&ts
meas tran vbb find v(blb) at=$&ts
let dv_min = dv_min + (vbb - vb - dv_min)*((vbb - vb) lt dv_min)
meas tran ts when v(sae)=$&half rise=1 td=60.5n
let sae_late = sae_late + (ts - 61.0e-9 - sae_late)*((ts - 61.0e-9) gt sae_late)
meas tran vb find v(bl) at=$&ts
meas tran vbb find v(blb) at=$&ts
let dv_min = dv_min + (vbb - vb - dv_min)*((vbb - vb) lt dv_min)
let clk_to_sae_ns = sae_late*1e9
let dv_sae_mv = dv_min*1e3
let clk_to_q_est_ns = clk_to_sae_ns + 0.2
echo "clk_to_sae_ns = $&clk_to_sae_ns"
echo "dv_sae_mv = $&dv_sae_mv"
echo "clk_to_q_est_ns = $&clk_to_q_est_ns"

* CLEAR AFTER CAPTURE
let clr_gap = 1
meas tran te when v(eclk)=$&half fall=1 td=5.8n
meas tran tc when v(clr)=$&half rise=1 td=5.8n
let clr_gap = clr_gap + (tc - te - clr_gap)*((tc - te) lt clr_gap)
meas tran te when v(eclk)=$&half fall=1 td=15.8n
meas tran tc when v(clr)=$&half rise=1 td=15.8n
let clr_gap = clr_gap + (tc - te - clr_gap)*((tc - te) lt clr_gap)
meas tran te when v(eclk)=$&half fall=1 td=25.8n
meas tran tc when v(clr)=$&half rise=1 td=25.8n
let clr_gap = clr_gap + (tc - te - clr_gap)*((tc - te) lt clr_gap)
meas tran te when v(eclk)=$&half fall=1 td=35.8n
meas tran tc when v(clr)=$&half rise=1 td=35.8n
let clr_gap = clr_gap + (tc - te - clr_gap)*((tc - te) lt clr_gap)
meas tran te when v(eclk)=$&half fall=1 td=45.8n
meas tran tc when v(clr)=$&half rise=1 td=45.8n
let clr_gap = clr_gap + (tc - te - clr_gap)*((tc - te) lt clr_gap)
meas tran te when v(eclk)=$&half fall=1 td=55.8n
meas tran tc when v(clr)=$&half rise=1 td=55.8n
let clr_gap = clr_gap + (tc - te - clr_gap)*((tc - te) lt clr_gap)
meas tran te when v(eclk)=$&half fall=1 td=65.8n
meas tran tc when v(clr)=$&half rise=1 td=65.8n
let clr_gap = clr_gap + (tc - te - clr_gap)*((tc - te) lt clr_gap)
let clr_after_eclk_ns = clr_gap*1e9
echo "clr_after_eclk_ns = $&clr_after_eclk_ns"

* STROBES PER CYCLE
* expected high: SAE in reads, WEN in writes, WLEN whenever EN is set
let bad = 0
meas tran p max v(sae) from=1.0n to=10.9n
let bad = bad + ((p gt $&half) ne 1)
meas tran p max v(wen) from=1.0n to=10.9n
let bad = bad + ((p gt $&half) ne 0)
meas tran p max v(wlen) from=1.0n to=10.9n
let bad = bad + ((p gt $&half) ne 1)
meas tran p max v(sae) from=11.0n to=20.9n
let bad = bad + ((p gt $&half) ne 1)
meas tran p max v(wen) from=11.0n to=20.9n
let bad = bad + ((p gt $&half) ne 0)
meas tran p max v(wlen) from=11.0n to=20.9n
let bad = bad + ((p gt $&half) ne 1)
meas tran p max v(sae) from=21.0n to=30.9n
let bad = bad + ((p gt $&half) ne 1)
meas tran p max v(wen) from=21.0n to=30.9n
let bad = bad + ((p gt $&half) ne 0)
meas tran p max v(wlen) from=21.0n to=30.9n
let bad = bad + ((p gt $&half) ne 1)
meas tran p max v(sae) from=31.0n to=40.9n
let bad = bad + ((p gt $&half) ne 0)
meas tran p max v(wen) from=31.0n to=40.9n
let bad = bad + ((p gt $&half) ne 1)
meas tran p max v(wlen) from=31.0n to=40.9n
let bad = bad + ((p gt $&half) ne 1)
meas tran p max v(sae) from=41.0n to=50.9n
let bad = bad + ((p gt $&half) ne 0)
meas tran p max v(wen) from=41.0n to=50.9n
let bad = bad + ((p gt $&half) ne 1)
meas tran p max v(wlen) from=41.0n to=50.9n
let bad = bad + ((p gt $&half) ne 1)
meas tran p max v(sae) from=51.0n to=60.9n
let bad = bad + ((p gt $&half) ne 0)
meas tran p max v(wen) from=51.0n to=60.9n
let bad = bad + ((p gt $&half) ne 0)
meas tran p max v(wlen) from=51.0n to=60.9n
let bad = bad + ((p gt $&half) ne 0)
meas tran p max v(sae) from=61.0n to=70.9n
let bad = bad + ((p gt $&half) ne 1)
meas tran p max v(wen) from=61.0n to=70.9n
let bad = bad + ((p gt $&half) ne 0)
meas tran p max v(wlen) from=61.0n to=70.9n
let bad = bad + ((p gt $&half) ne 1)
let strobe_errors = bad
echo "strobe_errors = $&strobe_errors"
.endc

.end
