error register capture against a slow ECLK fall

* SUPPLIES
.param drive=1
vdd VDD 0 {vdd}
.include netlists/column.spice
.options method=gear reltol=1e-4

* CLOCK AND ITS DRIVERS
* Two reads of a healthy cell, rising clock at 5 and 15 ns, falling at 10 and
* 20 ns. The control block's clock inverter drives a copy of its ARM driver
* and of its ECLK driver, each on the slice's lumped load for the other 15
* columns. The ECLK driver is scaled by drive, which sets ECLK's fall.
vclk clk0 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0)
rclk clk0 lclk 200
xclknp clkn lclk VDD VDD sg13_lv_pmos w=2.2u l=0.13u
xclknn clkn lclk 0 0 sg13_lv_nmos w=1.5u l=0.13u
xeclkp eclk clkn VDD VDD sg13_lv_pmos w={5u*drive} l=0.13u
xeclkn eclk clkn 0 0 sg13_lv_nmos w={3.5u*drive} l=0.13u
xarmp arm clkn VDD VDD sg13_lv_pmos w=3u l=0.13u
xarmn arm clkn 0 0 sg13_lv_nmos w=2u l=0.13u
ceclk eclk 0 73f
carm arm 0 38f

* OTHER STROBES
* The slice's ss_cold times, as in the block trip search. RD stays high, as
* in back-to-back reads, so the error condition follows none after the capture.
vpchb pchb0 0 pwl(0 0 5.2n 0 5.3n {vdd} 10.3n {vdd} 10.4n 0 15.2n 0 15.3n {vdd} 20.3n {vdd} 20.4n 0)
rpchb pchb0 pchb 200
vclr clr0 0 pwl(0 {vdd} 5.29n {vdd} 5.39n 0 10.5n 0 10.6n {vdd} 15.29n {vdd} 15.39n 0 20.5n 0 20.6n {vdd})
rclr clr0 clr 200
vwl wl0 0 pwl(0 0 5.66n 0 5.81n {vdd} 10.1n {vdd} 10.25n 0 15.66n 0 15.81n {vdd} 20.1n {vdd} 20.25n 0)
rwl wl0 wl 200
vsae sae0 0 pwl(0 0 6.25n 0 6.35n {vdd} 10.1n {vdd} 10.2n 0 16.25n 0 16.35n {vdd} 20.1n {vdd} 20.2n 0)
rsae sae0 sae 200
vrd rd0 0 pwl(0 0 4.7n 0 4.8n {vdd})
rrd rd0 rd 1k
vidle idle 0 0
rwen idle wen 1k
rdata idle d 1k

* COLUMN
* The slice's column with a healthy critical cell in row 15 beside the
* unselected drawn cells
xcol bl blb bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wen lclk d q arm clr rd eclk e VDD VDD 0 column
cwire_bl bl 0 6f
cwire_blb blb 0 6f
xc bl blb wl VDD 0 bitcell
cq q 0 20f
cerr e 0 20f
xbe e_buf e VDD 0 sg13g2_buf_1

* START STATE
.ic v(bl)={vdd} v(blb)={vdd} v(xc.q)=0 v(xc.qb)={vdd} v(e)=0
.ic v(xcol.xdetect_t.l1s1)={vdd} v(xcol.xdetect_t.l1s2)={vdd}
.ic v(xcol.xdetect_c.l1s1)={vdd} v(xcol.xdetect_c.l1s2)={vdd}

.control
set num_threads=1
save vdd eclk e xcol.xerr.clkb xcol.xerr.derr xcol.xerr.rep xcol.xerr.none

* ECLK DRIVER SWEEP
* Each run prints the second capture: the 90% to 10% fall of ECLK, the rise
* of the flip-flop's D after its clock, and ERR after both captures.
set run_index = 0
foreach drive_value 1.4 1 0.5 0.3 0.2 0.14 0.12 0.1
  alterparam drive = $drive_value
  reset
  tran 5p 21.6n 0 20p uic
  meas tran vs find v(vdd) at=1n
  let v90 = 0.9*vs
  let v10 = 0.1*vs
  let half = 0.5*vs
  meas tran t90 when v(eclk)=v90 fall=1 td=19n
  meas tran t10 when v(eclk)=v10 fall=1 td=19n
  meas tran t_clock when v(xcol.xerr.clkb)=half rise=1 td=19n
  meas tran t_d when v(xcol.xerr.derr)=half rise=1 td=19n
  meas tran t_rep when v(xcol.xerr.rep)=half rise=1 td=19n
  meas tran none_low find v(xcol.xerr.none) at=19.9n
  meas tran err_one find v(e) at=11.5n
  meas tran err_two find v(e) at=21.5n
  let fall_ps = (t10 - t90)*1e12
  let d_after_clock_ps = (t_d - t_clock)*1e12
  let rep_after_clock_ps = (t_rep - t_clock)*1e12
  let none_before = none_low/vs
  let err_first = err_one/vs
  let err_second = err_two/vs
  echo "drive_$run_index = $drive_value"
  echo "eclk_fall_ps_$run_index = $&fall_ps"
  echo "d_after_clock_ps_$run_index = $&d_after_clock_ps"
  echo "rep_after_clock_ps_$run_index = $&rep_after_clock_ps"
  echo "none_before_capture_$run_index = $&none_before"
  echo "err_first_$run_index = $&err_first"
  echo "err_second_$run_index = $&err_second"
  let next_index = $run_index + 1
  set run_index = $&next_index
end
.endc
.end
