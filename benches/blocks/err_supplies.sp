error register with VDDM and VDD at opposite ends of the supply range
.param tclk=10n sc=1 vddm_level={vdd}
.csparam vdd_value={vdd}
.include netlists/column.spice
.include netlists/slice.spice
.include benches/stimulus/readboth.spice
.include benches/stimulus/contents_xs.spice
.include benches/nodeset_slice.spice
.options method=gear reltol=1e-4 rshunt=1e12

* MACRO SLICE
* The critical cell is the degraded copy, and the column's monitors (VDDM)
* and the control block's ARM, CLR and ECLK drivers (VDDMS) have sources of
* their own. VDD stays at the corner's supply and VDDM is set to the other
* end of the range, so ECLK, RD, CLK and the bitlines cross into VDDM from
* a supply 0.24 V apart.
.subckt slice_split CLK EN WE A0 A1 A2 A3 D Q ERR VDD VDDM VDDMS VSS scale=1
xcore CLK EN WE A0 A1 A2 A3 D Q ERR bl blb bl blb wlc VDD VDDM VDDMS VSS slice_core
xcritical bl blb wlc VDD VSS bitcell_degraded scale={scale}
.ends slice_split
xs CLK EN WE A0 A1 A2 A3 D Q ERR VDD VDDM VDDMS 0 slice_split scale={sc}
vdd VDD 0 {vdd}
vddm VDDM 0 {vddm_level}
vddms VDDMS 0 {vddm_level}

* OUTPUT LOADS
cq Q 0 20f
xqbuf q_buffered Q VDD 0 sg13g2_buf_1
cerr ERR 0 20f
xerrbuf err_buffered ERR VDD 0 sg13g2_buf_1

.control
set num_threads=1
save v(clk) v(q) v(err) v(xs.bl) v(xs.blb) i(vdd) i(vddm) i(vddms)

* RUNS
* Run 0 reads a healthy cell with both supplies equal, run 1 the same cell
* with VDDM at the other end of the range, run 2 a cell narrowed 3.6 times
* with the supplies apart. Each writes 1, reads it, writes 0 and reads it.
* The static currents are averaged over the end of the last low phase.
let split_level = 2.4 - vdd_value
set split_s = $&split_level
set vdd_s = $&vdd_value
set run = 0
while $run < 3
  if $run = 0
    alterparam sc = 1
    alterparam vddm_level = $vdd_s
  end
  if $run = 1
    alterparam vddm_level = $split_s
  end
  if $run = 2
    alterparam sc = 3.6
  end
  reset
  tran 100p 45.3n
  meas tran vs find v(vdd) at=1n
  meas tran vm find v(vddm) at=1n
  let v80 = 0.8*vs
  let v30 = 0.3*vs
  meas tran q_one find v(q) at=19.9n
  meas tran q_zero find v(q) at=39.9n
  meas tran err_one find v(err) at=21.5n
  meas tran err_zero find v(err) at=41.5n
  meas tran t80 when v(xs.bl)=v80 fall=1 td=35n
  meas tran t30 when v(xs.bl)=v30 fall=1 td=35n
  meas tran i_column avg i(vddm) from=43.5n to=44.9n
  meas tran i_drivers avg i(vddms) from=43.5n to=44.9n
  meas tran i_core avg i(vdd) from=43.5n to=44.9n
  let q_read_one = q_one/vs
  let q_read_zero = q_zero/vs
  let err_read_one = err_one/vm
  let err_read_zero = err_zero/vm
  let fall_ps = (t30 - t80)*1e12
  let column_ua = -i_column*1e6
  let drivers_ua = -i_drivers*1e6
  let core_ua = -i_core*1e6
  echo "vddm_v_$run = $&vm"
  echo "q_read_one_$run = $&q_read_one"
  echo "q_read_zero_$run = $&q_read_zero"
  echo "err_read_one_$run = $&err_read_one"
  echo "err_read_zero_$run = $&err_read_zero"
  echo "fall_ps_$run = $&fall_ps"
  echo "vddm_column_static_ua_$run = $&column_ua"
  echo "vddm_drivers_static_ua_$run = $&drivers_ua"
  echo "vdd_static_ua_$run = $&core_ua"
  let next_run = $run + 1
  set run = $&next_run
end
.endc
.end
