hold of the error register's capture flip-flop

* SUPPLIES
.param slope=50p delta=0
vdd VDD 0 {vdd}

* CLOCK
* ECLK falls at 2 ns, which captures D low, and again at 6 ns, the edge
* under test. Its 90% to 10% fall is slope. The register's own clock inverter
* drives the flip-flop and a copy of the start gate's clocked pair.
veclk eclk0 0 pwl(0 {vdd} 2n {vdd} {2n+slope/0.8} 0 4n 0 4.1n {vdd} 6n {vdd} {6n+slope/0.8} 0)
reclk eclk0 eclk 200
ceclk eclk 0 73f
xckp clkb eclk VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xckn clkb eclk 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgop gol clkb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xgon gol clkb 0 0 sg13_lv_nmos w=0.15u l=0.13u

* DATA
* The error condition's output inverter, whose input falls delta after the
* start of the second ECLK fall
vderrb derrb0 0 pwl(0 {vdd} {6n+delta} {vdd} {6n+delta+60p} 0)
rderrb derrb0 derrb 200
xeip derr derrb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xein derr derrb 0 0 sg13_lv_nmos w=0.15u l=0.13u

* FLIP-FLOP AND ITS LOAD
xff err errb clkb derr VDD VDD 0 sg13g2_dfrbp_1
cerr err 0 20f
xbe err_buf err VDD 0 sg13g2_buf_1

.control
set num_threads=1
save vdd clkb derr err

* HOLD SEARCH
* Bisection on delta between D clearly before the edge (ERR 1) and clearly
* after it (ERR 0). The hold is D's rise after the flip-flop's clock at the
* earliest delta that still leaves ERR 0.
set slope_index = 0
foreach slope_ps 50 400
  let slope_value = $slope_ps*1e-12
  set slope_s = $&slope_value
  alterparam slope = $slope_s
  set lo = -400
  set hi = 400
  set n_s = 0
  while $n_s < 9
    let mid = ($lo + $hi)/2
    set mid_s = $&mid
    let delta_value = mid*1e-12
    set delta_s = $&delta_value
    alterparam delta = $delta_s
    reset
    tran 2p 7.5n 0 10p
    meas tran vs find v(vdd) at=1n
    meas tran q_after find v(err) at=7.4n
    let q_bit = q_after/vs
    if q_bit > 0.5
      set lo = $mid_s
    else
      set hi = $mid_s
    end
    let nn = $n_s + 1
    set n_s = $&nn
  end
  let delta_value = $hi*1e-12
  set delta_s = $&delta_value
  alterparam delta = $delta_s
  reset
  tran 2p 7.5n 0 10p
  meas tran vs find v(vdd) at=1n
  let half = 0.5*vs
  meas tran t_clock when v(clkb)=half rise=1 td=5.9n
  meas tran t_d when v(derr)=half rise=1 td=5.9n
  meas tran q_after find v(err) at=7.4n
  let hold_ps = (t_d - t_clock)*1e12
  let q_bit = q_after/vs
  echo "eclk_fall_ps_$slope_index = $slope_ps"
  * A search that never left one end of its range found no hold, so it prints none
  let moved = ($lo + 400)*(400 - $hi)
  if moved > 0
    echo "hold_ps_$slope_index = $&hold_ps"
  else
    echo "err_flop_hold: no hold between -400 and 400 ps at an ECLK fall of $slope_ps ps"
  end
  echo "err_at_hold_$slope_index = $&q_bit"
  let next_index = $slope_index + 1
  set slope_index = $&next_index
end
.endc
.end
