error register capture against the clear of FLAG and DONE

* SUPPLIES
.param vddm={vdd} wire=6f
vdd VDD 0 {vdd}
vddm VDDM 0 {vddm}
.include netlists/column.spice
.include benches/blocks/err_timing.spice
.include benches/blocks/err_strobes.spice
.options method=gear reltol=1e-3 rshunt=1e12

* SCHEDULE
* One read of the critical cell from a register that holds start_err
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
save bl blb e clr pchb xcol.xerr.clkb xcol.xerr.errb xcol.flag_t xcol.flag_c xcol.done_t xcol.done_c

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

* HEALTHY AND 3X READS
* Runs: healthy reads of BL and BLB, two trials that set the 3x scale (the
* fall taken as a power of the scale, first at scale 3 and then through
* both trials), and 3x reads of BL and BLB. Each read starts from the
* opposite ERR. The capture is the register's clock inverter rising, and
* each hold is the later edge minus it.
foreach run 1 2 3 4 5 6
  set kind = healthy_t
  set side = t
  set bitline = bl
  alterparam q_a = 0
  alterparam start_err = 1
  alterparam scale_a = 1
  if $run = 2
    set kind = healthy_c
    set side = c
    set bitline = blb
    alterparam q_a = 1
  end
  if $run = 3
    set kind = trial
    alterparam scale_a = 3
  end
  if $run = 4
    set kind = trial
    alterparam scale_a = $scale_3x
  end
  if $run > 4
    set kind = slow_t
    alterparam scale_a = $scale_3x
    alterparam start_err = 0
  end
  if $run = 6
    set kind = slow_c
    set side = c
    set bitline = blb
    alterparam q_a = 1
  end
  reset
  tran 50p 13n uic
  meas tran supply find v(vdd) at=1n
  meas tran supply_m find v(vddm) at=1n
  let half = supply/2
  let half_m = supply_m/2
  let level_80 = 0.8*supply
  let level_30 = 0.3*supply
  let fall_80 = -1
  meas tran fall_80 when v($bitline)=level_80 fall=1
  let fall_30 = -1
  meas tran fall_30 when v($bitline)=level_30 fall=1
  let fall_ns = (fall_30 - fall_80)*1e9
  if $run = 1
    set healthy_ns = $&fall_ns
  end
  if $run = 3
    let trial_ratio = fall_ns/$healthy_ns
    set trial_ratio = $&trial_ratio
    let scale_3x = exp(ln(3)*ln(3)/ln(trial_ratio))
    if scale_3x > 4
      let scale_3x = 4
    end
    set scale_3x = $&scale_3x
    echo "scale_3x_first = $scale_3x"
  end
  if $run = 4
    let second_ratio = fall_ns/$healthy_ns
    let scale_3x = $scale_3x*exp(ln(3/second_ratio)*ln($scale_3x/3)/ln(second_ratio/$trial_ratio))
    if scale_3x > 4
      let scale_3x = 4
    end
    set scale_3x = $&scale_3x
    echo "scale_3x_first_fall_ratio = $&second_ratio"
    echo "scale_3x = $scale_3x"
  end
  if $run < 3 | $run > 4
    meas tran capture when v(xcol.xerr.clkb)=half_m rise=1 td=9n
    meas tran clear_up when v(clr)=half_m rise=1 td=9n
    let done_down = -1
    meas tran done_down when v(xcol.done_$side)=half_m fall=1 td=9n
    let done_up = -1
    meas tran done_up when v(xcol.done_$side)=half_m rise=1 td=5n
    meas tran err_end find v(e) at=12.9n
    let err_bit = err_end/supply_m
    let done_lead_ps = (capture - done_up)*1e12
    let clr_hold_ps = (clear_up - capture)*1e12
    let done_hold_ps = (done_down - capture)*1e12
    let ratio = fall_ns/$healthy_ns
    if fall_30 > 0
      echo "{$kind}_fall_ns = $&fall_ns"
    else
      echo "{$kind}: the bitline does not reach 30 percent"
    end
    if fall_30 > 0
      echo "{$kind}_fall_ratio = $&ratio"
    else
      echo "{$kind}: no fall ratio"
    end
    echo "{$kind}_err = $&err_bit"
    echo "{$kind}_clr_hold_ps = $&clr_hold_ps"
    if done_up > 0 & done_up < capture
      echo "{$kind}_done_lead_ps = $&done_lead_ps"
    else
      echo "{$kind}: DONE does not rise before the capture"
    end
    if done_down > 0
      echo "{$kind}_done_hold_ps = $&done_hold_ps"
    else
      echo "{$kind}: DONE does not fall after the capture"
    end
  end
  if $run < 3
    let errb_down = -1
    meas tran errb_down when v(xcol.xerr.errb)=half_m fall=1 td=9n
    meas tran pchb_down when v(pchb)=half fall=1 td=9n
    let errb_hold_ps = (errb_down - capture)*1e12
    let capture_after_pchb_ps = (capture - pchb_down)*1e12
    let capture_after_clock_ns = (capture - 10e-9)*1e9
    if errb_down > 0
      echo "{$kind}_errb_hold_ps = $&errb_hold_ps"
    else
      echo "{$kind}: errb does not fall after the capture"
    end
    echo "{$kind}_capture_after_pchb_ps = $&capture_after_pchb_ps"
    echo "{$kind}_capture_after_clock_ns = $&capture_after_clock_ns"
  end
  if $run > 4
    let flag_up = -1
    meas tran flag_up when v(xcol.flag_$side)=half_m rise=1 td=5n
    let flag_lead_ps = (capture - flag_up)*1e12
    if flag_up > 0 & flag_up < capture
      echo "{$kind}_flag_lead_ps = $&flag_lead_ps"
    else
      echo "{$kind}: FLAG does not rise before the capture"
    end
    let flag_down = -1
    meas tran flag_down when v(xcol.flag_$side)=half_m fall=1 td=9n
    let flag_hold_ps = (flag_down - capture)*1e12
    if flag_down > 0
      echo "{$kind}_flag_hold_ps = $&flag_hold_ps"
    else
      echo "{$kind}: FLAG does not fall after the capture"
    end
  end
end

* PRECHARGE START MOVED
* PCHB's fall moved against the capture, in a healthy and a 3x read of BL
set run_index = 0
foreach shift_ps -300 -150 300
  let shift_value = $shift_ps*1e-12
  alterparam pchb_shift = $&shift_value
  alterparam q_a = 0
  foreach slow 0 1
    set kind = healthy
    alterparam scale_a = 1
    alterparam start_err = 1
    if $slow = 1
      set kind = slow
      alterparam scale_a = $scale_3x
      alterparam start_err = 0
    end
    reset
    tran 50p 13n uic
    meas tran supply_m find v(vddm) at=1n
    let half_m = supply_m/2
    meas tran capture when v(xcol.xerr.clkb)=half_m rise=1 td=9n
    let done_down = -1
    meas tran done_down when v(xcol.done_t)=half_m fall=1 td=9n
    meas tran err_end find v(e) at=12.9n
    let err_bit = err_end/supply_m
    let done_hold_ps = (done_down - capture)*1e12
    echo "shift_ps_$run_index = $shift_ps"
    echo "shift_{$kind}_err_$run_index = $&err_bit"
    if done_down > 0
      echo "shift_{$kind}_done_hold_ps_$run_index = $&done_hold_ps"
    else
      echo "shift_{$kind}_$run_index: DONE does not fall after the capture"
    end
  end
  let next_index = $run_index + 1
  set run_index = $&next_index
end
.endc
.end
