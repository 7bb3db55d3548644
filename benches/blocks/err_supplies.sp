error register with VDD and VDDM apart

* SUPPLIES
.param vddm={vdd} wire=6f
vdd VDD 0 {vdd}
vddm VDDM 0 {vddm}
.include netlists/column.spice
.include benches/blocks/err_timing.spice
.include benches/blocks/err_strobes.spice
.options method=gear reltol=1e-3 rshunt=1e12

* SCHEDULE
* One read of the critical cell from a register that holds start_err, with
* the column's monitors, the error register and the control block's ARM,
* CLR and ECLK drivers on VDDM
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

* SUPPLY PAIRS
* VDD and VDDM in volts and the bitline wire: the two ends apart on the
* slice's 6 fF, then VDD at 1.08 V with VDDM from 1.08 to 1.32 V and VDD at
* 1.32 V with VDDM at 1.08 V on 13 fF (a 30 fF bitline). The timing copy
* runs again at each pair. Each pair reads a healthy cell from ERR 1, and
* the first two read a cell narrowed 3.6 times from ERR 0 as well.
foreach pair 1 2 3 4 5 6 7
  set supply_s = 1.08
  set supply_m_s = 1.32
  set wire_s = 13e-15
  if $pair < 3
    set wire_s = 6e-15
  end
  if $pair = 2
    set supply_s = 1.32
    set supply_m_s = 1.08
  end
  if $pair = 3
    set supply_m_s = 1.08
  end
  if $pair = 4
    set supply_m_s = 1.2
  end
  if $pair = 5
    set supply_m_s = 1.26
  end
  if $pair = 7
    set supply_s = 1.32
    set supply_m_s = 1.08
  end
  alterparam vdd = $supply_s
  alterparam vddm = $supply_m_s
  alterparam wire = $wire_s
  alterparam timing = 1
  alterparam pchb_shift = 0
  reset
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
  echo "vdd_v_$pair = $supply_s"
  echo "vddm_v_$pair = $supply_m_s"
  echo "wire_f_$pair = $wire_s"

  foreach slow 0 1
    if $slow = 0
      set kind = healthy
      alterparam scale_a = 1
      alterparam start_err = 1
    else
      set kind = slow
      alterparam scale_a = 3.6
      alterparam start_err = 0
    end
    if $slow = 0 | $pair < 3
      reset
      tran 50p 13n uic
      meas tran supply find v(vdd) at=1n
      meas tran supply_m find v(vddm) at=1n
      let half_m = supply_m/2
      let level_80 = 0.8*supply
      let level_30 = 0.3*supply
      let fall_80 = -1
      meas tran fall_80 when v(bl)=level_80 fall=1
      let fall_30 = -1
      meas tran fall_30 when v(bl)=level_30 fall=1
      meas tran capture when v(xcol.xerr.clkb)=half_m rise=1 td=9n
      set capture_s = $&capture
      meas tran flag_t_at find v(xcol.flag_t) at=$capture_s
      meas tran done_t_at find v(xcol.done_t) at=$capture_s
      meas tran done_c_at find v(xcol.done_c) at=$capture_s
      meas tran err_end find v(e) at=12.9n
      let fall_ns = (fall_30 - fall_80)*1e9
      let flag_bit = flag_t_at/supply_m
      let done_t_bit = done_t_at/supply_m
      let done_c_bit = done_c_at/supply_m
      let err_bit = err_end/supply_m
      if fall_30 > 0
        echo "{$kind}_fall_ns_$pair = $&fall_ns"
      else
        echo "{$kind}_$pair: the bitline does not reach 30 percent"
      end
      echo "{$kind}_err_$pair = $&err_bit"
      echo "{$kind}_flag_t_$pair = $&flag_bit"
      echo "{$kind}_done_t_$pair = $&done_t_bit"
      echo "{$kind}_done_c_$pair = $&done_c_bit"
      if $slow = 0
        let done_down = -1
        meas tran done_down when v(xcol.done_t)=half_m fall=1 td=9n
        let done_up = -1
        meas tran done_up when v(xcol.done_t)=half_m rise=1 td=5n
        let done_hold_ps = (done_down - capture)*1e12
        let done_lead_ps = (capture - done_up)*1e12
        if done_down > 0
          echo "healthy_done_hold_ps_$pair = $&done_hold_ps"
        else
          echo "healthy_done_hold_ps_$pair: DONE does not fall after the capture"
        end
        if done_up > 0
          echo "healthy_done_lead_ps_$pair = $&done_lead_ps"
        else
          echo "healthy_done_lead_ps_$pair: DONE never rises"
        end
      end
    end
  end
end
.endc
.end
