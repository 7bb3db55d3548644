error register LOW path in the first cycles after power-up

* SUPPLIES
* The supply ramps over 10 ns with the clock high, as in the start-up bench,
* and no node has an initial condition
.param scale_a=1 scale_b=3.6
vdd vdd_source 0 pwl(0 0 10n {vdd})
rvdd vdd_source VDD 0.5
.include netlists/column.spice
.include benches/blocks/err_strobes_powerup.spice
.options method=gear reltol=1e-4 rshunt=1e12

* COLUMN
* Two cells on the slice's column, A on wla and B on wlb, one healthy and
* one narrowed for about a 3x fall. Both are written with 0, then read in
* turn three times each. The 16 drawn cells stay unselected, so the
* bitlines carry one cell more than the slice's.
xcol bl blb bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wen lclk d q arm clr rd eclk e VDD VDD 0 column
cwire_bl bl 0 6f
cwire_blb blb 0 6f
xa bl blb wla VDD 0 bitcell_degraded scale={scale_a}
xb bl blb wlb VDD 0 bitcell_degraded scale={scale_b}
vdata data0 0 0
rdata data0 d 1k

* STROBE AND OUTPUT LOADS
* The slice's lumped loads for the other 15 columns
carm arm 0 38f
cclr clr 0 152f
ceclk eclk 0 73f
crd rd 0 54f
csae sae 0 59f
cwen wen 0 31f
cq q 0 20f
cerr e 0 20f
xbe e_buf e VDD 0 sg13g2_buf_1

.control
set num_threads=1
save VDD e bl xcol.low_t xcol.flag_t xcol.xerr.none

* CYCLES
* Run 0 has A healthy and B slow, run 1 the other way round. Cycles 0 and 1
* write A and B, cycles 2 to 7 read A, B, A, B, A, B. The LOW path is the
* fall of LOW to the fall of none, in writes too, and the LOW margin is the
* fall of none after the set of the slow read's flag. Figures are numbered
* 10 run + cycle.
compose slow_b values 0 0 0 1 0 1 0 1
compose slow_a values 0 0 1 0 1 0 1 0
set run = 0
while $run < 2
  if $run = 1
    alterparam scale_a = 3.6
    alterparam scale_b = 1
  end
  reset
  tran 5p 93.5n 0 50p
  meas tran vs find v(VDD) at=11.9n
  let half = 0.5*vs
  let v80 = 0.8*vs
  let v30 = 0.3*vs
  meas tran err_power find v(e) at=12.9n
  let err_bit = err_power/vs
  echo "err_after_powerup_$run = $&err_bit"
  let index = 0
  while index < 8
    let rise = 17e-9 + 10e-9*index
    let sample = rise + 6.5e-9
    set rise_s = $&rise
    set sample_s = $&sample
    let label = 10*$run + index
    set label_s = $&label
    meas tran t_low when v(xcol.low_t)=half fall=1 td=$rise_s
    meas tran t_none when v(xcol.xerr.none)=half fall=1 td=$rise_s
    meas tran err_at find v(e) at=$sample_s
    let low_path_ps = (t_none - t_low)*1e12
    let err_bit = err_at/vs
    echo "low_path_ps_$label_s = $&low_path_ps"
    echo "err_$label_s = $&err_bit"
    if index > 1
      meas tran t80 when v(bl)=v80 fall=1 td=$rise_s
      meas tran t30 when v(bl)=v30 fall=1 td=$rise_s
      let fall_ps = (t30 - t80)*1e12
      echo "fall_ps_$label_s = $&fall_ps"
    end
    if $run = 0
      let slow = slow_b[index]
    else
      let slow = slow_a[index]
    end
    if slow
      meas tran t_flag when v(xcol.flag_t)=half rise=1 td=$rise_s
      let margin_ps = (t_none - t_flag)*1e12
      echo "low_margin_ps_$label_s = $&margin_ps"
    end
    let index = index + 1
  end
  let next_run = $run + 1
  set run = $&next_run
end
.endc
.end
