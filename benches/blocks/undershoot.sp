undershoot: the discharged bitline at the end of a read of 0
.param tclk=10n
.csparam tclk_value={tclk}
.csparam vdd_value={vdd}
.include netlists/column.spice
.include netlists/slice.spice
.include benches/stimulus/monpower.spice
.include benches/stimulus/contents_xs.spice
.options method=gear reltol=1e-4 rshunt=1e12

* MACRO SLICE
xs CLK EN WE A0 A1 A2 A3 D Q ERR VDD VDDM 0 slice
vdd VDD 0 {vdd}
vddm VDDM 0 {vdd}

* OUTPUT LOADS
cq Q 0 20f
xqbuf q_buffered Q VDD 0 sg13g2_buf_1
cerr ERR 0 20f
xerrbuf err_buffered ERR VDD 0 sg13g2_buf_1

.control
set num_threads=1
save v(xs.bl) v(xs.wlc) v(xs.xcore.sae) v(xs.xcore.pchb) v(xs.xcritical.q) v(xs.xcore.xcolumn.xcell0.q) v(xs.xcore.xcolumn.xcell2.q)
tran 10p 4.6e-8
* second read: cycle 3, rising edge at 3.5 tclk
let from = 3.5*tclk_value
let to = 4.5*tclk_value
let half = 0.5*vdd_value
meas tran bl_min min v(xs.bl) from=$&from to=$&to
meas tran t_bl_min min_at v(xs.bl) from=$&from to=$&to
meas tran t_wl_fall when v(xs.wlc)=half fall=1 td=$&from
meas tran t_sae_fall when v(xs.xcore.sae)=half fall=1 td=$&from
meas tran t_pchb_fall when v(xs.xcore.pchb)=half fall=1 td=$&t_wl_fall
meas tran bl_at_wl_start find v(xs.bl) when v(xs.wlc)=1.0 fall=1 td=$&from
meas tran cell_q_min min v(xs.xcritical.q) from=$&from to=$&to
meas tran held_one_min min v(xs.xcore.xcolumn.xcell0.q) from=$&from to=$&to
let undershoot_mv = -bl_min*1e3
let min_after_wl_ps = (t_bl_min - t_wl_fall)*1e12
let pchb_after_wl_ps = (t_pchb_fall - t_wl_fall)*1e12
let held_one_droop_mv = (vdd_value - held_one_min)*1e3
let critical_q_min_mv = cell_q_min*1e3
echo "undershoot_mv = $&undershoot_mv"
echo "min_after_wl_ps = $&min_after_wl_ps"
echo "pchb_after_wl_ps = $&pchb_after_wl_ps"
echo "held_one_droop_mv = $&held_one_droop_mv"
echo "critical_q_min_mv = $&critical_q_min_mv"
.endc
.end
