monitor block bench

* SUPPLIES
.param sc=3.3
* The healthy column's monitors have their own VDDM source for the energy figure
vdd VDD 0 {vdd}
vddm VDDM 0 {vdd}

* CONTROLS
* 4.75 ns high phase from 5 ns; a read, then an idle cycle from 15 ns
vclk clk0 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.7n {vdd} 9.8n 0 14.95n 0 15.05n {vdd} 19.7n {vdd} 19.8n 0)
rclk clk0 eclk 200
vpchb pchb0 0 pwl(0 0 4.95n 0 5.05n {vdd} 10.25n {vdd} 10.35n 0 14.95n 0 15.05n {vdd} 20.25n {vdd} 20.35n 0)
rpchb pchb0 pchb 200
vclr clr0 0 pwl(0 {vdd} 4.95n {vdd} 5.05n 0 10n 0 10.1n {vdd} 14.95n {vdd} 15.05n 0 20n 0 20.1n {vdd})
rclr clr0 clr 200
varm arm0 0 pwl(0 0 5.15n 0 5.25n {vdd} 9.85n {vdd} 9.95n 0 15.15n 0 15.25n {vdd} 19.85n {vdd} 19.95n 0)
rarm arm0 arm 200
vrd rd0 0 pwl(0 0 5.25n 0 5.35n {vdd} 14.95n {vdd} 15.05n 0)
rrd rd0 rd 1k
vwl wl0 0 pwl(0 0 5.45n 0 5.55n {vdd} 9.8n {vdd} 9.9n 0)
rwl wl0 wl 100

* HEALTHY COLUMN
xch blh blbh wl VDD 0 bitcell
cblh blh 0 25f
cblbh blbh 0 25f
xpch1 blh pchb VDD VDD sg13_lv_pmos w=1u l=0.13u
xpch2 blbh pchb VDD VDD sg13_lv_pmos w=1u l=0.13u
xdth blh pth lth VDDM 0 transition_detector
xdch blbh pch lch VDDM 0 transition_detector
xpth pth lth arm clr fth dth VDDM 0 pulse_detector
xpch pch lch arm clr fch dch VDDM 0 pulse_detector
xeh fth fch dth dch rd eclk errh VDDM 0 err_register
cerrh errh 0 20f
xbh errh_buf errh VDD 0 sg13g2_buf_1

* SLOW COLUMN
* Access and pull-down narrowed together, scale set for three times the healthy fall
xcs bls blbs wl VDD 0 bitcell_degraded scale={sc}
cbls bls 0 25f
cblbs blbs 0 25f
xpcs1 bls pchb VDD VDD sg13_lv_pmos w=1u l=0.13u
xpcs2 blbs pchb VDD VDD sg13_lv_pmos w=1u l=0.13u
xdts bls pts lts VDD 0 transition_detector
xdcs blbs pcs lcs VDD 0 transition_detector
xpts pts lts arm clr fts dts VDD 0 pulse_detector
xpcs pcs lcs arm clr fcs dcs VDD 0 pulse_detector
xes fts fcs dts dcs rd eclk errs VDD 0 err_register
cerrs errs 0 20f
xbs errs_buf errs VDD 0 sg13g2_buf_1

* DEAD COLUMN
* Its wordline is held low, so neither bitline falls
xcd bld blbd 0 VDD 0 bitcell
cbld bld 0 25f
cblbd blbd 0 25f
xpcd1 bld pchb VDD VDD sg13_lv_pmos w=1u l=0.13u
xpcd2 blbd pchb VDD VDD sg13_lv_pmos w=1u l=0.13u
xdtd bld ptd ltd VDD 0 transition_detector
xdcd blbd pcd lcd VDD 0 transition_detector
xptd ptd ltd arm clr ftd dtd VDD 0 pulse_detector
xpcd pcd lcd arm clr fcd dcd VDD 0 pulse_detector
xed ftd fcd dtd dcd rd eclk errd VDD 0 err_register
cerrd errd 0 20f
xbd errd_buf errd VDD 0 sg13g2_buf_1

* START STATE
.ic v(blh)={vdd} v(blbh)={vdd} v(xch.q)=0 v(xch.qb)={vdd}
.ic v(bls)={vdd} v(blbs)={vdd} v(xcs.q)=0 v(xcs.qb)={vdd}
.ic v(bld)={vdd} v(blbd)={vdd} v(xcd.q)=0 v(xcd.qb)={vdd}
.ic v(fth)=0 v(fch)=0 v(fts)=0 v(fcs)=0 v(ftd)=0 v(fcd)=0
.ic v(errh)=0 v(errs)=0 v(errd)=0

.control
set num_threads=1
save vdd eclk blh bls fts fcs dts errh errs errd i(vddm)

* SCALE FOR A 3X FALL
* One proportional step from the first guess lands within a few percent of 3x
tran 5p 12n uic
meas tran vsupply find v(vdd) at=1n
let v80 = 0.8*vsupply
let v30 = 0.3*vsupply
meas tran th80 when v(blh)=v80 fall=1
meas tran th30 when v(blh)=v30 fall=1
meas tran ts80 when v(bls)=v80 fall=1
meas tran ts30 when v(bls)=v30 fall=1
let guess_ratio = (ts30 - ts80)/(th30 - th80)
let scale_3x = 3.3*3/guess_ratio
set scale_s = $&scale_3x
echo "scale_3x = $scale_s"
alterparam sc = $scale_s
reset

tran 5p 21n uic
meas tran vsupply find v(vdd) at=1n
let half = 0.5*vsupply
let v80 = 0.8*vsupply
let v30 = 0.3*vsupply

meas tran th80 when v(blh)=v80 fall=1
meas tran th30 when v(blh)=v30 fall=1
meas tran ts80 when v(bls)=v80 fall=1
meas tran ts30 when v(bls)=v30 fall=1
let slow_ratio = (ts30 - ts80)/(th30 - th80)

meas tran t_capture when v(eclk)=half fall=1 td=9n
meas tran t_set when v(fts)=half rise=1
meas tran t_done when v(dts)=half rise=1
let lead_ps = (t_capture - t_set)*1e12
let done_lead_ps = (t_capture - t_done)*1e12

meas tran err_healthy find v(errh) at=10.9n
meas tran err_slow find v(errs) at=10.9n
meas tran err_dead find v(errd) at=10.9n
meas tran flag_cleared find v(fts) at=14.9n
meas tran err_idle find v(errs) at=20.9n

meas tran q_cycle integ i(vddm) from=5n to=15n
let energy_fj = -q_cycle*vsupply/2*1e15

let err_healthy_bit = err_healthy/vsupply
let err_slow_bit = err_slow/vsupply
let err_dead_bit = err_dead/vsupply
let flag_after_clear = flag_cleared/vsupply
let err_idle_bit = err_idle/vsupply
echo "slow_ratio = $&slow_ratio"
echo "err_healthy = $&err_healthy_bit"
echo "err_slow = $&err_slow_bit"
echo "err_dead = $&err_dead_bit"
echo "lead_ps = $&lead_ps"
echo "done_lead_ps = $&done_lead_ps"
echo "flag_after_clear = $&flag_after_clear"
echo "err_after_idle = $&err_idle_bit"
echo "energy_per_bitline_fj = $&energy_fj"
.endc
.end
