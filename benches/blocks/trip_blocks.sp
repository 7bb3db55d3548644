trip search on the monitor blocks

* SUPPLIES
.param sc=2
vdd VDD 0 {vdd}

* CONTROLS
* CLR precharges for 5 ns as in a low phase, ARM rises before the wordline
vclr clr0 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rclr clr0 clr 1k
varm arm0 0 pwl(0 0 5.4n 0 5.5n {vdd})
rarm arm0 arm 1k
vwl wl0 0 pwl(0 0 6n 0 6.1n {vdd})
rwl wl0 wl 100
vclk clk0 0 pwl(0 0 4.95n 0 5.05n {vdd})
rclk clk0 eclk 1k
vrd rd0 0 pwl(0 0 5.25n 0 5.35n {vdd})
rrd rd0 rd 1k

* DEGRADED CELL
* 21.5 fF and the detector's input make the 25 fF bitline
xc bl blb wl VDD 0 bitcell_degraded scale={sc}
cb bl 0 21.5f
cbb blb 0 25f

* MONITOR
xd bl p lo VDD 0 transition_detector
xp p arm clr f VDD 0 pulse_detector
xe f f lo lo rd eclk e VDD 0 err_register
cerr e 0 20f
xbe e_buf e VDD 0 sg13g2_buf_1

.ic v(bl)={vdd} v(blb)={vdd} v(xc.q)=0 v(xc.qb)={vdd} v(f)=0 v(xp.flagb)={vdd}
.control
set num_threads=1
save vdd bl f p xe.none
alterparam sc = 1
reset
tran 5p 11n uic
meas tran vs find v(vdd) at=1n
let v80=0.8*vs
let v30=0.3*vs
meas tran a when v(bl)=v80 fall=1
meas tran b when v(bl)=v30 fall=1
meas tran fl find v(f) at=10.9n
let th = b-a
set th_s = $&th
let flb = fl/vs
echo "scale 1 th $&th flag $&flb"

* BISECTION ON SCALE
set lo = 1.3
set hi = 3.9
set rlo = 0
set rhi = 0
set n_s = 0
while $n_s < 8
  let mid = ($lo + $hi)/2
  set mid_s = $&mid
  alterparam sc = $mid_s
  reset
  tran 5p 11n uic
  meas tran vs find v(vdd) at=1n
  let v80=0.8*vs
  let v30=0.3*vs
  meas tran a when v(bl)=v80 fall=1
  meas tran b when v(bl)=v30 fall=1
  meas tran fl find v(f) at=10.9n
  let r = (b-a)/$th_s
  let flb = fl/vs
  echo "scale $mid_s ratio $&r flag $&flb"
  if flb > 0.5
    set hi = $mid_s
    set rhi = $&r
  else
    set lo = $mid_s
    set rlo = $&r
  end
  let nn = $n_s + 1
  set n_s = $&nn
end

let ratio = ($rlo + $rhi)/2
let th_ps = $th_s*1e12
echo "th_ps = $&th_ps"
echo "trip_ratio = $&ratio"
echo "trip_scale = $hi"

* LOW PATH MARGIN
* Just above the trip point FLAG sets at the end of the overlap, which is the
* latest set for a read, so the register's LOW path must fall after it
alterparam sc = $hi
reset
tran 5p 11n uic
meas tran vs find v(vdd) at=1n
let half = 0.5*vs
meas tran t_flag when v(f)=half rise=1 td=6n
meas tran t_none when v(xe.none)=half fall=1 td=6n
let low_margin_ps = (t_none - t_flag)*1e12
echo "low_margin_ps = $&low_margin_ps"
.endc
.end
