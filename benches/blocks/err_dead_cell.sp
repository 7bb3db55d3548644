error register with a dead cell in a very long high phase

* SUPPLIES
.param thigh=10u wire=6f
.param tfall={5n+thigh}
vdd VDD 0 {vdd}
.include netlists/column.spice
.options method=gear reltol=1e-4 rshunt=1e12

* STROBES
* A 5 ns low phase, then a read whose high phase lasts thigh and whose
* wordline never rises, then the capture, at the block trip search's times
vclk clk0 0 pwl(0 0 4.95n 0 5.05n {vdd} {tfall-0.05n} {vdd} {tfall+0.05n} 0)
rclk clk0 lclk 200
varm arm0 0 pwl(0 0 5.13n 0 5.23n {vdd} {tfall+0.1n} {vdd} {tfall+0.2n} 0)
rarm arm0 arm 200
vpchb pchb0 0 pwl(0 0 5.2n 0 5.3n {vdd} {tfall+0.3n} {vdd} {tfall+0.4n} 0)
rpchb pchb0 pchb 200
vclr clr0 0 pwl(0 {vdd} 5.29n {vdd} 5.39n 0 {tfall+0.5n} 0 {tfall+0.6n} {vdd})
rclr clr0 clr 200
vsae sae0 0 pwl(0 0 6.25n 0 6.35n {vdd} {tfall+0.1n} {vdd} {tfall+0.2n} 0)
rsae sae0 sae 200
veclk eclk0 0 pwl(0 0 5.05n 0 5.15n {vdd} {tfall+0.19n} {vdd} {tfall+0.29n} 0)
reclk eclk0 eclk 200
vrd rd0 0 pwl(0 0 0.5n 0 0.6n {vdd})
rrd rd0 rd 1k
vidle idle 0 0
rwen idle wen 1k
rdata idle d 1k

* COLUMN
* The selected cell's access devices never turn on, so both bitlines float
* from the end of the precharge and leak into the 16 unselected cells
xcol bl blb bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wen lclk d q arm clr rd eclk e VDD VDD 0 column
cwire_bl bl 0 {wire}  ; the slice's wire estimate, 26f for the drawn column's
cwire_blb blb 0 {wire}
xdead bl blb 0 VDD 0 bitcell
carm arm 0 38f
cclr clr 0 152f
ceclk eclk 0 73f
crd rd 0 54f
csae sae 0 59f
cq q 0 20f
cerr e 0 20f
xbe e_buf e VDD 0 sg13g2_buf_1

* SWITCHING POINT OF THE REPLICA'S SENSING INVERTER
* A copy of the inverter and its load on a ramp slow enough to be static
vsense sense_in0 0 pwl(0 0 100n 0 1.1u {vdd})
rsense sense_in0 sense_in 1k
xsp sense_out sense_in VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xsn sense_out sense_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
xlp sense_load sense_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xln sense_load sense_out 0 0 sg13_lv_nmos w=0.15u l=0.13u

* START STATE
.ic v(xdead.q)=0 v(xdead.qb)={vdd}
.ic v(xcol.xsense.hold)=0 v(xcol.xsense.holdb)={vdd}
.ic v(xcol.xerr.xff.net6)={vdd} v(xcol.xerr.xff.net4)=0 v(xcol.xerr.xff.net5)=0 v(xcol.xerr.xff.net2)={vdd} v(xcol.xerr.xff.net1)={vdd}
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

.control
set num_threads=1
save vdd e bl blb sense_in sense_out xcol.low_t xcol.low_c xcol.flag_t xcol.flag_c xcol.xerr.rep xcol.xerr.none

* HIGH PHASE SWEEP
* The step is held to 2 ns, because a longer one lost the run where a
* slowly drooping bitline set a flag halfway through the high phase.
* Each run prints the replica's lowest level in the high phase against the
* sensing inverter's switching point, the bitlines' lowest levels, none and
* both flags just before the capture, and ERR after it.
set run_index = 0
foreach high_us 1 10 30 60 100
  let high_value = $high_us*1e-6
  set high_s = $&high_value
  alterparam thigh = $high_s
  reset
  let stop = 5e-9 + high_value + 1.2e-9
  let step_max = 2e-9
  set stop_s = $&stop
  set step_s = $&step_max
  tran 5p $stop_s 0 $step_s
  meas tran vs find v(vdd) at=1n
  let half = 0.5*vs
  let before = 5e-9 + high_value - 0.1e-9
  let after = 5e-9 + high_value + 1e-9
  set before_s = $&before
  set after_s = $&after
  meas tran switch_v find v(sense_in) when v(sense_out)=half fall=1
  meas tran rep_lowest min v(xcol.xerr.rep) from=6n to=$before_s
  meas tran rep_end find v(xcol.xerr.rep) at=$before_s
  meas tran bl_lowest min v(bl) from=6n to=$before_s
  meas tran blb_lowest min v(blb) from=6n to=$before_s
  meas tran low_t_lowest min v(xcol.low_t) from=6n to=$before_s
  meas tran low_c_lowest min v(xcol.low_c) from=6n to=$before_s
  meas tran none_end find v(xcol.xerr.none) at=$before_s
  meas tran flag_t_end find v(xcol.flag_t) at=$before_s
  meas tran flag_c_end find v(xcol.flag_c) at=$before_s
  meas tran err_end find v(e) at=$after_s
  let none_bit = none_end/vs
  let flag_t_bit = flag_t_end/vs
  let flag_c_bit = flag_c_end/vs
  let err_bit = err_end/vs
  echo "high_phase_us_$run_index = $high_us"
  echo "sense_switch_v_$run_index = $&switch_v"
  echo "rep_lowest_v_$run_index = $&rep_lowest"
  echo "rep_at_capture_v_$run_index = $&rep_end"
  echo "bl_lowest_v_$run_index = $&bl_lowest"
  echo "blb_lowest_v_$run_index = $&blb_lowest"
  echo "low_t_lowest_v_$run_index = $&low_t_lowest"
  echo "low_c_lowest_v_$run_index = $&low_c_lowest"
  echo "none_at_capture_$run_index = $&none_bit"
  echo "flag_t_at_capture_$run_index = $&flag_t_bit"
  echo "flag_c_at_capture_$run_index = $&flag_c_bit"
  echo "err_$run_index = $&err_bit"
  let next_index = $run_index + 1
  set run_index = $&next_index
end
.endc
.end
