error register capture against the precharge start

* SUPPLIES
.param shift=0
vdd VDD 0 {vdd}
.include netlists/column.spice
.options method=gear reltol=1e-4

* STROBES
* Two reads of a healthy cell at the slice's ss_cold times, as in the block
* trip search, rising clock at 5 and 15 ns. ECLK's fall is centred 0.24 ns
* after each falling clock, and PCHB's fall is moved by shift against it.
vclk clk0 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0)
rclk clk0 lclk 200
varm arm0 0 pwl(0 0 5.13n 0 5.23n {vdd} 10.1n {vdd} 10.2n 0 15.13n 0 15.23n {vdd} 20.1n {vdd} 20.2n 0)
rarm arm0 arm 200
vpchb pchb0 0 pwl(0 0 5.2n 0 5.3n {vdd} {10.19n+shift} {vdd} {10.29n+shift} 0 15.2n 0 15.3n {vdd} {20.19n+shift} {vdd} {20.29n+shift} 0)
rpchb pchb0 pchb 200
vclr clr0 0 pwl(0 {vdd} 5.29n {vdd} 5.39n 0 10.5n 0 10.6n {vdd} 15.29n {vdd} 15.39n 0 20.5n 0 20.6n {vdd})
rclr clr0 clr 200
vwl wl0 0 pwl(0 0 5.66n 0 5.81n {vdd} 10.1n {vdd} 10.25n 0 15.66n 0 15.81n {vdd} 20.1n {vdd} 20.25n 0)
rwl wl0 wl 200
vsae sae0 0 pwl(0 0 6.25n 0 6.35n {vdd} 10.1n {vdd} 10.2n 0 16.25n 0 16.35n {vdd} 20.1n {vdd} 20.2n 0)
rsae sae0 sae 200
veclk eclk0 0 pwl(0 0 5.05n 0 5.15n {vdd} 10.19n {vdd} 10.29n 0 15.05n 0 15.15n {vdd} 20.19n {vdd} 20.29n 0)
reclk eclk0 eclk 200
vrd rd0 0 pwl(0 0 4.7n 0 4.8n {vdd})
rrd rd0 rd 1k
vidle idle 0 0
rwen idle wen 1k
rdata idle d 1k

* COLUMN
* The slice's column with a healthy critical cell in row 15 beside the
* unselected drawn cells, and the strobes' lumped loads for the other columns
xcol bl blb bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wen lclk d q arm clr rd eclk e VDD VDD 0 column
cwire_bl bl 0 6f
cwire_blb blb 0 6f
xc bl blb wl VDD 0 bitcell
carm arm 0 38f
cclr clr 0 152f
ceclk eclk 0 73f
cq q 0 20f
cerr e 0 20f
xbe e_buf e VDD 0 sg13g2_buf_1

* START STATE
.ic v(bl)={vdd} v(blb)={vdd} v(xc.q)=0 v(xc.qb)={vdd} v(e)=0
.ic v(xcol.xdetect_t.l1s1)={vdd} v(xcol.xdetect_t.l1s2)={vdd}
.ic v(xcol.xdetect_c.l1s1)={vdd} v(xcol.xdetect_c.l1s2)={vdd}

.control
set num_threads=1
save vdd eclk e bl xcol.low_t xcol.flag_t xcol.flag_c xcol.xerr.clkb xcol.xerr.rep xcol.xerr.none

* PRECHARGE SHIFT SWEEP
* Each run prints the second read: the bitline's recovery against the
* capture, the replica just before ECLK starts to fall, none at the capture,
* both flags after it, and ERR after both captures.
set run_index = 0
foreach shift_ps -300 -200 -100 -50 0 50 100 200 300
  let shift_value = $shift_ps*1e-12
  set shift_s = $&shift_value
  alterparam shift = $shift_s
  reset
  tran 5p 21.6n 0 20p uic
  meas tran vs find v(vdd) at=1n
  let half = 0.5*vs
  meas tran t_capture when v(xcol.xerr.clkb)=half rise=1 td=19n
  meas tran t_bitline when v(bl)=half rise=1 td=19n
  meas tran rep_at find v(xcol.xerr.rep) at=20.18n
  meas tran none_at find v(xcol.xerr.none) when v(xcol.xerr.clkb)=half rise=1 td=19n
  meas tran flag_t_after find v(xcol.flag_t) at=20.45n
  meas tran flag_c_after find v(xcol.flag_c) at=20.45n
  meas tran err_one find v(e) at=11.5n
  meas tran err_two find v(e) at=21.5n
  let bitline_after_capture_ps = (t_bitline - t_capture)*1e12
  let rep_v = rep_at
  let none_bit = none_at/vs
  let flag_t_bit = flag_t_after/vs
  let flag_c_bit = flag_c_after/vs
  let err_first = err_one/vs
  let err_second = err_two/vs
  echo "shift_ps_$run_index = $shift_ps"
  echo "bitline_half_after_capture_ps_$run_index = $&bitline_after_capture_ps"
  echo "rep_before_eclk_v_$run_index = $&rep_v"
  echo "none_at_capture_$run_index = $&none_bit"
  echo "flag_t_after_$run_index = $&flag_t_bit"
  echo "flag_c_after_$run_index = $&flag_c_bit"
  echo "err_first_$run_index = $&err_first"
  echo "err_second_$run_index = $&err_second"
  let next_index = $run_index + 1
  set run_index = $&next_index
end
.endc
.end
