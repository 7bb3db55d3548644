monpower: monitor supply energy over reads that discharge BL
.param tclk=10n
.csparam tclk_value={tclk}
.csparam vdd_value={vdd}
.include netlists/column.spice
.include netlists/slice.spice
.include benches/stimulus/monpower.spice
.include benches/stimulus/contents_xs.spice
.options method=gear reltol=1e-4 rshunt=1e12

* MACRO SLICE
* As the slice, with the strobe drivers' monitor supply brought out apart
* from the column's own monitors
.subckt slice_metered CLK EN WE A0 A1 A2 A3 D Q ERR VDD VDDM VDDMS VSS
xcore CLK EN WE A0 A1 A2 A3 D Q ERR bl blb bl blb wlc VDD VDDM VDDMS VSS slice_core
xcritical bl blb wlc VDD VSS bitcell
.ends slice_metered

xs CLK EN WE A0 A1 A2 A3 D Q ERR VDD VDDM VDDMS 0 slice_metered
vdd VDD 0 {vdd}
vddm VDDM 0 {vdd}
vddms VDDMS 0 {vdd}

* OUTPUT LOADS
cq Q 0 20f
xqbuf q_buffered Q VDD 0 sg13g2_buf_1
cerr ERR 0 20f
xerrbuf err_buffered ERR VDD 0 sg13g2_buf_1

.control
set num_threads=1
save v(xs.bl) i(vddm) i(vddms)
let stop = 6.5*tclk_value + 0.3e-9
tran 100p $&stop

* READ CYCLES
* whole cycles 2 to 5, the four reads, from rising edge to rising edge
let from = 2.5*tclk_value
let to = 6.5*tclk_value
meas tran column_current avg i(vddm) from=$&from to=$&to
meas tran strobe_current avg i(vddms) from=$&from to=$&to
meas tran bl_low min v(xs.bl) from=$&from to=$&to

* ENERGY ACCOUNT
* VDDM feeds the column's two monitors and its error register. VDDMS feeds
* the ARM, CLR and ECLK drivers, which serve 16 columns, so one sixteenth of
* it is the column's share. Both are averaged over whole read cycles at the
* clock rate.
let column_fj = -column_current*vdd_value*tclk_value*1e15
let strobe_fj = -strobe_current*vdd_value*tclk_value*1e15
let uw_per_column = (column_fj + strobe_fj/16)/tclk_value*1e-9
let uw_per_bitline = uw_per_column/2
let bl_low_mv = bl_low*1e3
echo "uw_per_bitline = $&uw_per_bitline"
echo "uw_per_column = $&uw_per_column"
echo "column_fj = $&column_fj"
echo "strobe_fj = $&strobe_fj"
echo "bl_low_mv = $&bl_low_mv"
.endc
.end
