monpower: monitor supply power over reads that discharge BL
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
save v(xs.bl) i(vddm)
let stop = 5.5*tclk_value + 0.3e-9
tran 100p $&stop
* whole cycles 1 to 4, the four reads, from rising edge to rising edge
let from = 1.5*tclk_value
let to = 5.5*tclk_value
meas tran vddm_current avg i(vddm) from=$&from to=$&to
meas tran bl_low min v(xs.bl) from=$&from to=$&to
* VDDM feeds both monitors of the column and nothing else, and BL swings
* in every read, so the whole VDDM power is charged to one bitline
let uw_per_bitline = -vddm_current*vdd_value*1e6
let bl_low_mv = bl_low*1e3
echo "uw_per_bitline = $&uw_per_bitline"
echo "bl_low_mv = $&bl_low_mv"
.endc
.end
