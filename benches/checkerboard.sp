checkerboard through the critical row and column
.param tclk=10n
.csparam tclk_value={tclk}
.include netlists/column.spice
.include netlists/slice.spice
.include benches/stimulus/checkerboard.spice
.include benches/stimulus/contents_xs.spice
.include benches/nodeset_slice.spice
.options method=gear reltol=3e-4 rshunt=1e12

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
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(q) v(err) v(xs.bl) v(xs.blb) v(xs.xcore.wl0) v(xs.xcore.wl1) v(xs.xcore.wl2) v(xs.xcore.wl3) v(xs.xcore.wl4) v(xs.xcore.wl5) v(xs.xcore.wl6) v(xs.xcore.wl7) v(xs.xcore.wl8) v(xs.xcore.wl9) v(xs.xcore.wl10) v(xs.xcore.wl11) v(xs.xcore.wl12) v(xs.xcore.wl13) v(xs.xcore.wl14) v(xs.xcore.wl15)
let stop = 10.5*tclk_value + 0.3e-9
tran 100p $&stop
let clk = v(clk)
let q = v(q)
let err = v(err)
let bl = v(xs.bl)
let blb = v(xs.blb)
let wl0 = v(xs.xcore.wl0)
let wl1 = v(xs.xcore.wl1)
let wl2 = v(xs.xcore.wl2)
let wl3 = v(xs.xcore.wl3)
let wl4 = v(xs.xcore.wl4)
let wl5 = v(xs.xcore.wl5)
let wl6 = v(xs.xcore.wl6)
let wl7 = v(xs.xcore.wl7)
let wl8 = v(xs.xcore.wl8)
let wl9 = v(xs.xcore.wl9)
let wl10 = v(xs.xcore.wl10)
let wl11 = v(xs.xcore.wl11)
let wl12 = v(xs.xcore.wl12)
let wl13 = v(xs.xcore.wl13)
let wl14 = v(xs.xcore.wl14)
let wl15 = v(xs.xcore.wl15)
wrdata checkerboard.data clk q err bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
.endc
.end
