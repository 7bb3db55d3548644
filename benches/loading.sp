loading: the same reads with and without the monitors on the bitlines
.param tclk=10n
.csparam tclk_value={tclk}
.include netlists/column.spice
.include netlists/slice.spice
.include benches/stimulus/readboth.spice
.include benches/stimulus/contents_xwith.spice
.include benches/stimulus/contents_xwithout.spice
.include benches/nodeset_loading.spice
.options method=gear reltol=1e-4 rshunt=1e12

* SLICE WITHOUT MONITORS
* The monitor inputs are held at VDD, so the monitors are still there and
* powered but put no load on the bitlines.
.subckt slice_unmonitored CLK EN WE A0 A1 A2 A3 D Q ERR VDD VDDM VSS
xcore CLK EN WE A0 A1 A2 A3 D Q ERR bl blb VDD VDD wlc VDD VDDM VDDM VSS slice_core
xcritical bl blb wlc VDD VSS bitcell
.ends slice_unmonitored

* BOTH SLICES ON ONE STIMULUS
xwith CLK EN WE A0 A1 A2 A3 D q_with err_with VDD VDDM 0 slice
xwithout CLK EN WE A0 A1 A2 A3 D q_without err_without VDD VDDM 0 slice_unmonitored
vdd VDD 0 {vdd}
vddm VDDM 0 {vdd}

* OUTPUT LOADS
cq_with q_with 0 20f
xqbuf_with q_with_buffered q_with VDD 0 sg13g2_buf_1
cq_without q_without 0 20f
xqbuf_without q_without_buffered q_without VDD 0 sg13g2_buf_1
cerr_with err_with 0 20f
xerrbuf_with err_with_buffered err_with VDD 0 sg13g2_buf_1
cerr_without err_without 0 20f
xerrbuf_without err_without_buffered err_without VDD 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(q_with) v(q_without) v(xwith.xcore.sae) v(xwithout.xcore.sae) v(xwith.bl) v(xwith.blb) v(xwithout.bl) v(xwithout.blb)
let stop = 4.5*tclk_value + 0.3e-9
tran 100p $&stop
let clk = v(clk)
let q_a = v(q_without)
let q_b = v(q_with)
let sae_a = v(xwithout.xcore.sae)
let sae_b = v(xwith.xcore.sae)
let bl_a = v(xwithout.bl)
let blb_a = v(xwithout.blb)
let bl_b = v(xwith.bl)
let blb_b = v(xwith.blb)
wrdata loading.data clk q_a q_b sae_a sae_b bl_a blb_a bl_b blb_b
.endc
.end
