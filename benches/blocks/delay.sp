delay element block bench

* SUPPLIES
vdd VDD 0 {vdd}

* HEALTHY CELL ON 25 FF
xcell bl blb wl VDD 0 bitcell
cbl bl 0 25f
cblb blb 0 25f
vwl wl0 0 pwl(0 0 6n 0 6.1n {vdd})
rwl wl0 wl 100
.ic v(bl)={vdd} v(blb)={vdd} v(xcell.q)=0 v(xcell.qb)={vdd}

* CONTROLS
* CLR holds the latch clear and precharges the replicas for 5 ns, as in a low phase
* A long pulse times the first replica and a 300 ps pulse the second, and D is
* the difference of their delays
vclr clr0 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rclr clr0 clr 1k
varm arm0 0 pwl(0 0 5.4n 0 5.5n {vdd})
rarm arm0 arm 1k
vpulse pulse0 0 pwl(0 0 6n 0 6.1n {vdd})
rpulse pulse0 pulse 1k
vshort short0 0 pwl(0 0 6n 0 6.1n {vdd} 6.3n {vdd} 6.4n 0)
rshort short0 short 1k

* DELAY ELEMENT AND ITS LOAD
xpd pulse arm clr flag VDD 0 pulse_detector
xer flag flag low low rd clk err VDD 0 err_register
xpf short arm clr flagf VDD 0 pulse_detector
xef flagf flagf low low rd clk errf VDD 0 err_register
vlow low 0 {vdd}
vrd rd 0 0
vclk clk 0 {vdd}
.ic v(flag)=0 v(xpd.flagb)={vdd} v(flagf)=0 v(xpf.flagb)={vdd}

.control
set num_threads=1
save bl pulse short xpd.dlyb xpf.passed xpd.repr flag
tran 5p 10n uic
meas tran vsupply find v(bl) at=1n
let v80 = 0.8*vsupply
let v30 = 0.3*vsupply
let half = 0.5*vsupply
meas tran t80 when v(bl)=v80 fall=1
meas tran t30 when v(bl)=v30 fall=1
meas tran t_pulse_rise when v(pulse)=half rise=1 td=5.9n
meas tran t_replica_low when v(xpd.dlyb)=half fall=1 td=5.9n
meas tran t_short_fall when v(short)=half fall=1 td=5.9n
meas tran t_replica_high when v(xpf.passed)=half rise=1 td=5.9n
let d_rise = t_replica_low - t_pulse_rise
let d_fall = t_replica_high - t_short_fall
let delay = d_rise - d_fall
meas tran v_rest find v(xpd.repr) at=5.9n
meas tran t_flag when v(flag)=half rise=1
let th_ps = (t30 - t80)*1e12
let d_ps = delay*1e12
let d_over_th = delay/(t30 - t80)
let d_rise_ps = d_rise*1e12
let d_fall_ps = d_fall*1e12
echo "th_ps = $&th_ps"
echo "d_rise_ps = $&d_rise_ps"
echo "d_fall_ps = $&d_fall_ps"
echo "d_ps = $&d_ps"
echo "d_over_th = $&d_over_th"
echo "v_rest = $&v_rest"
.endc
.end
