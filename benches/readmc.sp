readmc: both values of the critical cell under mismatch
.param tclk=10n
.csparam tclk_value={tclk}
.include netlists/column.spice
.include netlists/slice.spice
.include benches/stimulus/readboth.spice
.include benches/stimulus/contents_xs.spice
.include benches/nodeset_slice.spice
.options method=gear reltol=5e-4 rshunt=1e12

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
save v(clk) v(q) v(err) v(xs.bl) v(xs.blb) v(xs.xcore.sae)
let stop = 4.5*tclk_value + 0.3e-9
tran 100p $&stop
let clk = v(clk)
let q = v(q)
let err = v(err)
let bl = v(xs.bl)
let blb = v(xs.blb)
let sae = v(xs.xcore.sae)
wrdata readmc.data clk q err bl blb sae
.endc
.end
