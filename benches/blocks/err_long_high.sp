error register with a 100 ns high phase

* SUPPLIES
.param vddm={vdd} wire=6f
vdd VDD 0 {vdd}
vddm VDDM 0 {vddm}
.include netlists/column.spice
.include benches/blocks/err_timing.spice
.include benches/blocks/err_strobes.spice
.options method=gear reltol=1e-3 rshunt=1e12

* SCHEDULE
* One read of the critical cell whose high phase lasts 100 ns, from a
* register that holds start_err
.param flip=0
.param period=110n thigh=100n pchb_shift=0 scale_a=1 q_a=0 q_b=1 start_err=0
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
.ic v(xcol.xcell0.q)={flip*vdd} v(xcol.xcell0.qb)={vdd-flip*vdd} v(xcol.xcell1.q)={vdd-flip*vdd} v(xcol.xcell1.qb)={flip*vdd}
.ic v(xcol.xcell2.q)={flip*vdd} v(xcol.xcell2.qb)={vdd-flip*vdd} v(xcol.xcell3.q)={vdd-flip*vdd} v(xcol.xcell3.qb)={flip*vdd}
.ic v(xcol.xcell4.q)={flip*vdd} v(xcol.xcell4.qb)={vdd-flip*vdd} v(xcol.xcell5.q)={vdd-flip*vdd} v(xcol.xcell5.qb)={flip*vdd}
.ic v(xcol.xcell6.q)={flip*vdd} v(xcol.xcell6.qb)={vdd-flip*vdd} v(xcol.xcell7.q)={vdd-flip*vdd} v(xcol.xcell7.qb)={flip*vdd}
.ic v(xcol.xcell8.q)={flip*vdd} v(xcol.xcell8.qb)={vdd-flip*vdd} v(xcol.xcell9.q)={vdd-flip*vdd} v(xcol.xcell9.qb)={flip*vdd}
.ic v(xcol.xcell10.q)={flip*vdd} v(xcol.xcell10.qb)={vdd-flip*vdd} v(xcol.xcell11.q)={vdd-flip*vdd} v(xcol.xcell11.qb)={flip*vdd}
.ic v(xcol.xcell12.q)={flip*vdd} v(xcol.xcell12.qb)={vdd-flip*vdd} v(xcol.xcell13.q)={vdd-flip*vdd} v(xcol.xcell13.qb)={flip*vdd}
.ic v(xcol.xcell15.q)={vdd-flip*vdd} v(xcol.xcell15.qb)={flip*vdd}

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

* HEALTHY AND DEAD READS
* Runs: healthy reads of BL and BLB from ERR 1, then dead cells (the
* wordline never rises) from ERR 0 with the column's cells as they are and
* inverted
foreach run 1 2 3 4
  set kind = healthy_t
  alterparam q_a = 0
  alterparam start_err = 1
  alterparam row_a_1 = 1
  alterparam flip = 0
  if $run = 2
    set kind = healthy_c
    alterparam q_a = 1
  end
  if $run > 2
    set kind = dead
    alterparam start_err = 0
    alterparam row_a_1 = 0
  end
  if $run = 4
    set kind = dead_inverted
    alterparam flip = 1
    alterparam q_b = 0
  end
  reset
  * A 100 ps step stopped the dead reads at ff_hot 1.4 ns into the run with
  * 'timestep too small' (note Long high-phase bench stopped at ff_hot)
  tran 50p 108n uic
  meas tran supply find v(vdd) at=1n
  meas tran supply_m find v(vddm) at=1n
  let half_m = supply_m/2
  meas tran capture when v(xcol.xerr.clkb)=half_m rise=1 td=100n
  set capture_s = $&capture
  meas tran bl_at find v(bl) at=$capture_s
  meas tran blb_at find v(blb) at=$capture_s
  meas tran flag_t_at find v(xcol.flag_t) at=$capture_s
  meas tran flag_c_at find v(xcol.flag_c) at=$capture_s
  meas tran done_t_at find v(xcol.done_t) at=$capture_s
  meas tran done_c_at find v(xcol.done_c) at=$capture_s
  meas tran err_end find v(e) at=107.9n
  let bl_v = bl_at
  let blb_v = blb_at
  let flag_t_bit = flag_t_at/supply_m
  let flag_c_bit = flag_c_at/supply_m
  let done_t_bit = done_t_at/supply_m
  let done_c_bit = done_c_at/supply_m
  let err_bit = err_end/supply_m
  echo "{$kind}_err = $&err_bit"
  echo "{$kind}_flag_t = $&flag_t_bit"
  echo "{$kind}_flag_c = $&flag_c_bit"
  echo "{$kind}_done_t = $&done_t_bit"
  echo "{$kind}_done_c = $&done_c_bit"
  echo "{$kind}_bl_v = $&bl_v"
  echo "{$kind}_blb_v = $&blb_v"
end
.endc
.end
