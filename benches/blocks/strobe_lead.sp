strobe timing on the slice with its lumped strobe loads
.param tclk=10n
.include netlists/column.spice
.include netlists/slice.spice
.include benches/stimulus/readboth.spice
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
save v(clk) v(xs.wlc) v(xs.xcore.clr) v(xs.xcore.eclk) v(xs.xcore.sae) v(xs.xcore.arm) vdd
tran 10p 45.3n
let supply = v(vdd)[0]
let tenth = 0.1*supply
let half = 0.5*supply
let ninety = 0.9*supply

* CLR RELEASED BEFORE THE ROW RISES
* the far end of row 15 in each of the four cycles, at 10% of VDD
let lead = 1
let cycle = 0
while cycle < 4
  let start = (cycle + 0.5)*10n - 0.2n
  meas tran tw when v(xs.wlc)=$&tenth rise=1 td=$&start
  meas tran tc when v(xs.xcore.clr)=$&tenth fall=1 td=$&start
  let lead = lead + (tw - tc - lead)*((tw - tc) lt lead)
  let cycle = cycle + 1
end
let clr_lead_wl_ps = lead*1e12
echo "clr_lead_wl_ps = $&clr_lead_wl_ps"

* CLEAR AFTER CAPTURE
let gap = 1
let cycle = 0
while cycle < 4
  let start = (cycle + 1)*10n - 0.2n
  meas tran te when v(xs.xcore.eclk)=$&half fall=1 td=$&start
  meas tran tc when v(xs.xcore.clr)=$&half rise=1 td=$&start
  let gap = gap + (tc - te - gap)*((tc - te) lt gap)
  let cycle = cycle + 1
end
let clr_after_eclk_ps = gap*1e12
echo "clr_after_eclk_ps = $&clr_after_eclk_ps"

* SAE IN THE READS
meas tran sae_up1 when v(xs.xcore.sae)=$&tenth rise=1 td=15n
meas tran sae_top1 when v(xs.xcore.sae)=$&ninety rise=1 td=15n
meas tran clk1 when v(clk)=$&half rise=1 td=15n
meas tran sae_mid1 when v(xs.xcore.sae)=$&half rise=1 td=15n
meas tran sae_up3 when v(xs.xcore.sae)=$&tenth rise=1 td=35n
meas tran sae_top3 when v(xs.xcore.sae)=$&ninety rise=1 td=35n
meas tran clk3 when v(clk)=$&half rise=1 td=35n
meas tran sae_mid3 when v(xs.xcore.sae)=$&half rise=1 td=35n
let sae_rise_ps = 1e12*max(sae_top1 - sae_up1, sae_top3 - sae_up3)
let clk_to_sae_ps = 1e12*max(sae_mid1 - clk1, sae_mid3 - clk3)
echo "sae_rise_ps = $&sae_rise_ps"
echo "clk_to_sae_ps = $&clk_to_sae_ps"

* ARM AND ECLK EDGES
meas tran arm_up when v(xs.xcore.arm)=$&tenth rise=1 td=15n
meas tran arm_top when v(xs.xcore.arm)=$&ninety rise=1 td=15n
meas tran eclk_up when v(xs.xcore.eclk)=$&tenth rise=1 td=15n
meas tran eclk_top when v(xs.xcore.eclk)=$&ninety rise=1 td=15n
let arm_rise_ps = 1e12*(arm_top - arm_up)
let eclk_rise_ps = 1e12*(eclk_top - eclk_up)
echo "arm_rise_ps = $&arm_rise_ps"
echo "eclk_rise_ps = $&eclk_rise_ps"
.endc
.end
