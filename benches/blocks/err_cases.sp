error register cases of unfinished, repeated and two-cell reads

* SUPPLIES
.param vddm={vdd} wire=6f
vdd VDD 0 {vdd}
vddm VDDM 0 {vddm}
.include netlists/column.spice
.include benches/blocks/err_timing.spice
.include benches/blocks/err_strobes.spice
.options method=gear reltol=1e-3 rshunt=1e12

* SCHEDULE
* Reads of the critical cell (row a) or of row 14 (row b), from a register
* that holds start_err
.param period=10n thigh=5n pchb_shift=0 scale_a=1 q_a=0 q_b=1 start_err=0
.param read_1=1 read_2=1 read_3=0 read_4=0 write_1=0 write_2=0 write_3=0 write_4=0
.param row_a_1=1 row_a_2=0 row_a_3=0 row_a_4=0 row_b_1=0 row_b_2=0 row_b_3=0 row_b_4=0
.param data_1=0 data_2=0 data_3=0 data_4=0

* STROBE TIMES
* Placeholders until the timing copy has run at the corner
.param at_rise_lclk=0.2n at_fall_lclk=0.6n at_rise_arm=0.15n at_fall_arm=0.1n
.param at_rise_pchb=0.25n at_fall_pchb=0.6n at_rise_eclk=0.25n at_fall_eclk=0.7n
.param at_rise_clr=0.3n at_fall_clr=0.9n at_rise_sae=1.2n at_fall_sae=0.1n
.param at_rise_wen=0.3n at_fall_wen=0.1n at_rise_wl=0.6n at_fall_wl=0.15n at_fall_rd=0.8n

* STROBE TIMING COPY
* A read of row 15 and then a write, from a clock of its own. Once the
* times are taken its clock stays low, so it no longer sets the time step.
.param timing=1
vtclk tclk_source 0 pwl(0 0 4.95n 0 5.05n {vdd*timing} 9.95n {vdd*timing} 10.05n 0 14.95n 0 15.05n {vdd*timing} 19.95n {vdd*timing} 20.05n 0)
rtclk tclk_source tclk 200
vtwe twe_source 0 pwl(0 0 5.25n 0 5.35n {vdd} 15.25n {vdd} 15.35n 0)
rtwe twe_source twe 200
xtiming tclk twe t_lclk t_pchb t_sae t_wen t_rd t_arm t_clr t_eclk t_wl VDD VDDM 0 strobe_timing

* COLUMN
* The critical cell sits outside the column on wla, so the bitlines carry
* the 16 column cells and it, as in the slice. Row 14 (wlb) is the second
* cell of the two-cell cases.
xcol bl blb bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wlb 0 pchb sae wen lclk d q arm clr rd eclk e VDD VDDM 0 column
cwire_bl bl 0 {wire}
cwire_blb blb 0 {wire}
xa bl blb wla VDD 0 bitcell_degraded scale={scale_a}
cslow bl 0 {extra}  ; more bitline for the cell that never reaches V_L

* IDLE BITLINE PULSE
* A bench-side NMOS pulls BLB down for glitch_width, and a bench-side PMOS
* restores it 1 ns later, so the idle bitline's pulse recovers.
.param extra=1a glitch_width=0 glitch_on=0
vglitch glitch_source 0 pwl(0 0 6.5n 0 6.55n {vdd*glitch_on} {6.56n+glitch_width} {vdd*glitch_on} {6.61n+glitch_width} 0)
rglitch glitch_source glitch 200
vrestore restore_source 0 pwl(0 {vdd} 7.6n {vdd} 7.65n {vdd-vdd*glitch_on} 8.4n {vdd-vdd*glitch_on} 8.45n {vdd})
rrestore restore_source restore 200
xglitch_n blb glitch 0 0 sg13_lv_nmos w=0.3u l=0.13u
xglitch_p blb restore VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* OTHER COLUMNS
carm arm 0 38f
cclr clr 0 152f
ceclk eclk 0 73f
crd rd 0 54f
csae sae 0 59f
cwen wen 0 31f
clclk lclk 0 40f
cq q 0 20f
cerr e 0 20f
xbe e_buf e VDDM 0 sg13g2_buf_1

* START STATE
.ic v(bl)={vdd} v(blb)={vdd} v(xa.q)={q_a*vdd} v(xa.qb)={vdd-q_a*vdd}
.ic v(xcol.xcell14.q)={q_b*vdd} v(xcol.xcell14.qb)={vdd-q_b*vdd}
.ic v(xcol.xsense.hold)=0 v(xcol.xsense.holdb)={vdd}
.ic v(xcol.xdetect_t.l1s1)={vdd} v(xcol.xdetect_t.l1s2)={vdd}
.ic v(xcol.xdetect_c.l1s1)={vdd} v(xcol.xdetect_c.l1s2)={vdd}
.ic v(xcol.xerr.m)={vddm-start_err*vddm} v(xcol.xerr.mb)={start_err*vddm}
.ic v(xcol.xerr.s)={vddm-start_err*vddm} v(xcol.xerr.sb)={start_err*vddm} v(e)={start_err*vddm}
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

.control
set num_threads=1
save vdd vddm tclk t_lclk t_pchb t_sae t_wen t_rd t_arm t_clr t_eclk t_wl
save bl blb e q clr pchb wla xa.q xcol.xcell14.q xcol.xerr.clkb xcol.xerr.errb xcol.flag_t xcol.flag_c xcol.done_t xcol.done_c xcol.low_t xcol.low_c xcol.pulse_t xcol.pulse_c

* STROBE TIMES AT THIS CORNER
tran 20p 21n
meas tran supply find v(vdd) at=1n
meas tran supply_m find v(vddm) at=1n
let half = supply/2
let half_m = supply_m/2
meas tran clock_up when v(tclk)=half rise=1
meas tran clock_down when v(tclk)=half fall=1
meas tran clock_up_write when v(tclk)=half rise=2
foreach strobe lclk pchb sae wl
  meas tran edge_up when v(t_$strobe)=half rise=1
  meas tran edge_down when v(t_$strobe)=half fall=1
  let after_up = edge_up - clock_up
  let after_down = edge_down - clock_down
  alterparam at_rise_$strobe = $&after_up
  alterparam at_fall_$strobe = $&after_down
end
foreach strobe arm eclk
  meas tran edge_up when v(t_$strobe)=half_m rise=1
  meas tran edge_down when v(t_$strobe)=half_m fall=1
  let after_up = edge_up - clock_up
  let after_down = edge_down - clock_down
  alterparam at_rise_$strobe = $&after_up
  alterparam at_fall_$strobe = $&after_down
end
meas tran edge_down when v(t_clr)=half_m fall=1
meas tran edge_up when v(t_clr)=half_m rise=1
let after_up = edge_down - clock_up
let after_down = edge_up - clock_down
alterparam at_rise_clr = $&after_up
alterparam at_fall_clr = $&after_down
meas tran edge_up when v(t_wen)=half rise=1
meas tran edge_down when v(t_wen)=half fall=1
let after_up = edge_up - clock_up_write
let after_down = edge_down - clock_up_write - 5e-9
alterparam at_rise_wen = $&after_up
alterparam at_fall_wen = $&after_down
meas tran edge_down when v(t_rd)=half fall=1
let after_down = edge_down - clock_down
alterparam at_fall_rd = $&after_down
meas tran copy_pchb when v(t_pchb)=half fall=1
meas tran copy_eclk when v(t_eclk)=half_m fall=1
meas tran copy_clr when v(t_clr)=half_m rise=1
let copy_eclk_after_pchb_ps = (copy_eclk - copy_pchb)*1e12
let copy_clr_after_eclk_ps = (copy_clr - copy_eclk)*1e12
let copy_eclk_after_clock_ns = (copy_eclk - clock_down)*1e9
echo "copy_eclk_after_clock_ns = $&copy_eclk_after_clock_ns"
echo "copy_eclk_after_pchb_ps = $&copy_eclk_after_pchb_ps"
echo "copy_clr_after_eclk_ps = $&copy_clr_after_eclk_ps"
alterparam timing = 0


* HEALTHY FALL
reset
tran 50p 13n uic
meas tran supply find v(vdd) at=1n
let level_80 = 0.8*supply
let level_30 = 0.3*supply
meas tran fall_80 when v(bl)=level_80 fall=1
meas tran fall_30 when v(bl)=level_30 fall=1
let healthy_fall = (fall_30 - fall_80)*1e9
set healthy_ns = $&healthy_fall
echo "healthy_fall_ns = $healthy_ns"

* CELL JUST ABOVE THE TRIP POINT
* Four bisection trials on BL between scales 1.6 and 3.6 find the first
* flagged scale. A trial reads the cell three times and is judged on the
* third read. The first two reads after the start differ from later ones
* by a few picoseconds of D at ss_cold, enough to flag a cell that the
* settled reads leave unflagged. The flagged cell is then read four times
* in a row. These runs take reltol 1e-4, because at 1e-3 the overlap
* window near the trip point came out 25 to 40 ps wider at ss_cold and
* jumped by 15 ps between neighbouring scales.
alterparam read_2 = 1
alterparam read_3 = 1
alterparam row_a_2 = 1
alterparam row_a_3 = 1
set low_scale = 1.6
set high_scale = 3.6
foreach step 1 2 3 4
  let middle = ($low_scale + $high_scale)/2
  set middle_s = $&middle
  alterparam scale_a = $middle_s
  reset
  option reltol=1e-4
  tran 50p 33n uic
  meas tran supply_m find v(vddm) at=1n
  meas tran err_first find v(e) at=12.9n
  meas tran err_second find v(e) at=22.9n
  meas tran err_end find v(e) at=32.9n
  let first_bit = err_first/supply_m
  let second_bit = err_second/supply_m
  let err_bit = err_end/supply_m
  echo "trip_trial_scale_$step = $middle_s"
  echo "trip_trial_err_first_$step = $&first_bit"
  echo "trip_trial_err_second_$step = $&second_bit"
  echo "trip_trial_err_$step = $&err_bit"
  if err_bit > 0.5
    set high_scale = $middle_s
  else
    set low_scale = $middle_s
  end
end
echo "near_trip_scale = $high_scale"
echo "near_trip_unflagged_scale = $low_scale"
alterparam scale_a = $high_scale
alterparam read_4 = 1
alterparam row_a_4 = 1
reset
option reltol=1e-4
tran 50p 43n uic
meas tran supply find v(vdd) at=1n
meas tran supply_m find v(vddm) at=1n
let half_m = supply_m/2
let level_80 = 0.8*supply
let level_30 = 0.3*supply
let fall_80 = -1
meas tran fall_80 when v(bl)=level_80 fall=2
let fall_30 = -1
meas tran fall_30 when v(bl)=level_30 fall=2
let fall_ns = (fall_30 - fall_80)*1e9
let fall_ratio = fall_ns/$healthy_ns
if fall_30 > 0
  echo "near_trip_fall_ns = $&fall_ns"
  echo "near_trip_fall_ratio = $&fall_ratio"
else
  echo "near_trip: the bitline does not reach 30 percent"
end
foreach read 1 2 3 4
  let start = 5e-9 + ($read - 1)*10e-9
  let sample = start + 7.9e-9
  set start_s = $&start
  set sample_s = $&sample
  meas tran capture when v(xcol.xerr.clkb)=half_m rise=1 td=$start_s
  let flag_up = -1
  meas tran flag_up when v(xcol.flag_t)=half_m rise=1 td=$start_s
  let done_up = -1
  meas tran done_up when v(xcol.done_t)=half_m rise=1 td=$start_s
  meas tran err_end find v(e) at=$sample_s
  let err_bit = err_end/supply_m
  let flag_lead_ps = (capture - flag_up)*1e12
  let done_lead_ps = (capture - done_up)*1e12
  let done_after_flag_ps = (done_up - flag_up)*1e12
  echo "near_trip_err_$read = $&err_bit"
  if flag_up > 0 & flag_up < capture
    echo "near_trip_flag_lead_ps_$read = $&flag_lead_ps"
  else
    echo "near_trip read $read: FLAG does not rise before the capture"
  end
  if done_up > 0 & done_up < capture
    echo "near_trip_done_lead_ps_$read = $&done_lead_ps"
  else
    echo "near_trip read $read: DONE does not rise before the capture"
  end
  if done_up > 0 & flag_up > 0 & flag_up < capture
    echo "near_trip_done_after_flag_ps_$read = $&done_after_flag_ps"
  end
end
alterparam read_3 = 0
alterparam read_4 = 0
alterparam row_a_2 = 0
alterparam row_a_3 = 0
alterparam row_a_4 = 0
alterparam scale_a = 1

option reltol=1e-3

* UNFINISHED READS
* Runs: a dead cell, the 4x cell on 60 and 300 fF more bitline, an
* idle-bitline pulse of two widths beside a dead cell, both bitlines
* falling from two equal cells, and from a 1/3-width cell against a
* healthy one. Each prints the register's inputs at the capture and ERR.
alterparam start_err = 0
foreach run 1 2 3 4 5 6 7
  set kind = dead
  alterparam row_a_1 = 1
  alterparam row_b_1 = 0
  alterparam scale_a = 1
  alterparam extra = 1e-18
  alterparam glitch_on = 0
  alterparam glitch_width = 0
  if $run = 1
    alterparam row_a_1 = 0
  end
  if $run = 2
    set kind = slow_60f
    alterparam scale_a = 4
    alterparam extra = 60e-15
  end
  if $run = 3
    set kind = slow_300f
    alterparam scale_a = 4
    alterparam extra = 300e-15
  end
  if $run > 3
    set kind = glitch_70ps
    alterparam row_a_1 = 0
    alterparam glitch_on = 1
    alterparam glitch_width = 70e-12
  end
  if $run = 5
    set kind = glitch_150ps
    alterparam glitch_width = 150e-12
  end
  if $run > 5
    set kind = both
    alterparam row_a_1 = 1
    alterparam row_b_1 = 1
    alterparam glitch_on = 0
    alterparam glitch_width = 0
  end
  if $run = 7
    set kind = unequal
    alterparam scale_a = 3
  end
  reset
  tran 50p 13n uic
  meas tran supply find v(vdd) at=1n
  meas tran supply_m find v(vddm) at=1n
  let half_m = supply_m/2
  meas tran capture when v(xcol.xerr.clkb)=half_m rise=1 td=9n
  set capture_s = $&capture
  meas tran bl_at find v(bl) at=$capture_s
  meas tran blb_at find v(blb) at=$capture_s
  meas tran low_t_at find v(xcol.low_t) at=$capture_s
  meas tran low_c_at find v(xcol.low_c) at=$capture_s
  meas tran flag_t_at find v(xcol.flag_t) at=$capture_s
  meas tran flag_c_at find v(xcol.flag_c) at=$capture_s
  meas tran done_t_at find v(xcol.done_t) at=$capture_s
  meas tran done_c_at find v(xcol.done_c) at=$capture_s
  meas tran pulse_t_top max v(xcol.pulse_t) from=5n to=$capture_s
  meas tran pulse_c_top max v(xcol.pulse_c) from=5n to=$capture_s
  meas tran done_c_top max v(xcol.done_c) from=5n to=$capture_s
  meas tran blb_bottom min v(blb) from=5n to=$capture_s
  meas tran low_c_bottom min v(xcol.low_c) from=5n to=$capture_s
  meas tran err_end find v(e) at=12.9n
  meas tran cell_a_end find v(xa.q) at=12.9n
  meas tran cell_b_end find v(xcol.xcell14.q) at=12.9n
  let bl_v = bl_at
  let blb_v = blb_at
  let low_t_bit = low_t_at/supply_m
  let low_c_bit = low_c_at/supply_m
  let flag_t_bit = flag_t_at/supply_m
  let flag_c_bit = flag_c_at/supply_m
  let done_t_bit = done_t_at/supply_m
  let done_c_bit = done_c_at/supply_m
  let pulse_t_bit = pulse_t_top/supply_m
  let pulse_c_bit = pulse_c_top/supply_m
  let done_c_peak = done_c_top/supply_m
  let blb_lowest = blb_bottom
  let low_c_lowest = low_c_bottom/supply_m
  let err_bit = err_end/supply_m
  let cell_a_bit = cell_a_end/supply
  let cell_b_bit = cell_b_end/supply
  echo "{$kind}_err = $&err_bit"
  echo "{$kind}_flag_t = $&flag_t_bit"
  echo "{$kind}_flag_c = $&flag_c_bit"
  echo "{$kind}_done_t = $&done_t_bit"
  echo "{$kind}_done_c = $&done_c_bit"
  echo "{$kind}_low_t = $&low_t_bit"
  echo "{$kind}_low_c = $&low_c_bit"
  echo "{$kind}_bl_v = $&bl_v"
  echo "{$kind}_blb_v = $&blb_v"
  echo "{$kind}_pulse_t_peak = $&pulse_t_bit"
  echo "{$kind}_pulse_c_peak = $&pulse_c_bit"
  echo "{$kind}_done_c_peak = $&done_c_peak"
  echo "{$kind}_blb_lowest_v = $&blb_lowest"
  echo "{$kind}_low_c_lowest = $&low_c_lowest"
  echo "{$kind}_cell_a_q = $&cell_a_bit"
  echo "{$kind}_cell_b_q = $&cell_b_bit"
end

* CELL BETWEEN V_H AND V_L AT THE CAPTURE
* The 4x cell's extra bitline is bisected between 0 and 300 fF until its
* PULSE has risen before the capture and its LOW is still high at it, which
* fixed loads give at some corners only.
alterparam row_a_1 = 1
alterparam row_b_1 = 0
alterparam scale_a = 4
alterparam glitch_on = 0
alterparam glitch_width = 0
set low_extra = 0
set high_extra = 300
set between = 0
foreach step 1 2 3 4 5 6
  if $between = 0
    let middle = ($low_extra + $high_extra)/2
    set middle_s = $&middle
    let extra_value = middle*1e-15
    alterparam extra = $&extra_value
    reset
    tran 50p 13n uic
    meas tran supply_m find v(vddm) at=1n
    let half_m = supply_m/2
    meas tran capture when v(xcol.xerr.clkb)=half_m rise=1 td=9n
    set capture_s = $&capture
    meas tran pulse_t_top max v(xcol.pulse_t) from=5n to=$capture_s
    meas tran low_t_at find v(xcol.low_t) at=$capture_s
    echo "between_trial_extra_ff_$step = $middle_s"
    if low_t_at < half_m
      set low_extra = $middle_s
    else
      if pulse_t_top < half_m
        set high_extra = $middle_s
      else
        set between = 1
      end
    end
  end
end
if $between = 1
  meas tran bl_at find v(bl) at=$capture_s
  meas tran flag_t_at find v(xcol.flag_t) at=$capture_s
  meas tran done_t_at find v(xcol.done_t) at=$capture_s
  meas tran err_end find v(e) at=12.9n
  let bl_v = bl_at
  let flag_t_bit = flag_t_at/supply_m
  let done_t_bit = done_t_at/supply_m
  let pulse_t_bit = pulse_t_top/supply_m
  let low_t_bit = low_t_at/supply_m
  let err_bit = err_end/supply_m
  echo "between_extra_ff = $middle_s"
  echo "between_bl_v = $&bl_v"
  echo "between_pulse_t_peak = $&pulse_t_bit"
  echo "between_low_t = $&low_t_bit"
  echo "between_flag_t = $&flag_t_bit"
  echo "between_done_t = $&done_t_bit"
  echo "between_err = $&err_bit"
else
  echo "between: no extra bitline in six trials leaves BL between V_H and V_L at the capture"
end
alterparam extra = 1e-18
alterparam scale_a = 1

* WRITE, READ, IDLE, READ
* The critical cell holds 0, is written with 1 and read, and is read again
* after an idle cycle. The register starts at 1.
alterparam row_b_1 = 0
alterparam scale_a = 1
alterparam start_err = 1
alterparam write_1 = 1
alterparam read_1 = 0
alterparam data_1 = 1
alterparam data_2 = 1
alterparam data_3 = 1
alterparam data_4 = 1
alterparam row_a_1 = 1
alterparam read_2 = 1
alterparam row_a_2 = 1
alterparam read_3 = 0
alterparam row_a_3 = 0
alterparam read_4 = 1
alterparam row_a_4 = 1
reset
option reltol=1e-4
tran 50p 43n uic
meas tran supply find v(vdd) at=1n
meas tran supply_m find v(vddm) at=1n
foreach cycle 1 2 3 4
  let sample = 5e-9 + ($cycle - 1)*10e-9 + 7.9e-9
  set sample_s = $&sample
  meas tran err_end find v(e) at=$sample_s
  meas tran q_end find v(q) at=$sample_s
  meas tran cell_end find v(xa.q) at=$sample_s
  let err_bit = err_end/supply_m
  let q_bit = q_end/supply
  let cell_bit = cell_end/supply
  echo "sequence_err_$cycle = $&err_bit"
  echo "sequence_q_$cycle = $&q_bit"
  echo "sequence_cell_$cycle = $&cell_bit"
end
.endc
.end
