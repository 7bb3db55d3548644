trip search on the monitor blocks in one column

* SUPPLIES
.param sc=2
vdd VDD 0 {vdd}
.include netlists/column.spice

* CONTROLS
* Edges at the slice's ss_cold times after a rising clock at 5 ns: ARM 0.18 ns,
* PCHB 0.25 ns, CLR 0.34 ns, the far-end wordline 0.73 ns, SAE 1.3 ns, and
* the capture 0.24 ns after the falling clock at 10 ns. The control block now
* captures once the replica wordline has fallen, later than this, so the
* leads that this bench prints are the smaller ones.
vclk clk0 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0)
rclk clk0 lclk 200
varm arm0 0 pwl(0 0 5.13n 0 5.23n {vdd} 10.1n {vdd} 10.2n 0)
rarm arm0 arm 200
vpchb pchb0 0 pwl(0 0 5.2n 0 5.3n {vdd} 10.3n {vdd} 10.4n 0)
rpchb pchb0 pchb 200
vclr clr0 0 pwl(0 {vdd} 5.29n {vdd} 5.39n 0 10.5n 0 10.6n {vdd})
rclr clr0 clr 200
vwl wl0 0 pwl(0 0 5.66n 0 5.81n {vdd} 10.1n {vdd} 10.25n 0)
rwl wl0 wl 200
vsae sae0 0 pwl(0 0 6.25n 0 6.35n {vdd} 10.1n {vdd} 10.2n 0)
rsae sae0 sae 200
veclk eclk0 0 pwl(0 0 5.05n 0 5.15n {vdd} 10.19n {vdd} 10.29n 0)
reclk eclk0 eclk 200
vrd rd0 0 pwl(0 0 5.2n 0 5.3n {vdd})
rrd rd0 rd 1k
vwen wen 0 0
vd d 0 0

* COLUMN
* The slice's column with the degraded cell in row 15, so the bitlines carry
* the cells' junctions, the periphery and the wire of the slice
xcol bl blb bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wen lclk d q arm clr rd eclk e VDD VDD 0 column
cwire_bl bl 0 6f
cwire_blb blb 0 6f
xc bl blb wl VDD 0 bitcell_degraded scale={sc}
cq q 0 20f
cerr e 0 20f
xbe e_buf e VDD 0 sg13g2_buf_1

* START STATE
* The detector's low-point stack starts as a previous fall of its bitline
* leaves it, as the slice's write does
.ic v(bl)={vdd} v(blb)={vdd} v(xc.q)=0 v(xc.qb)={vdd} v(e)=0
.ic v(xcol.xdetect_t.l1s1)={vdd} v(xcol.xdetect_t.l1s2)={vdd}
.ic v(xcol.xdetect_c.l1s1)={vdd} v(xcol.xdetect_c.l1s2)={vdd}
.control
set num_threads=1
save vdd bl e xcol.flag_t xcol.done_t
alterparam sc = 1
reset
tran 5p 11.2n uic
meas tran vs find v(vdd) at=1n
let v80=0.8*vs
let v30=0.3*vs
meas tran a when v(bl)=v80 fall=1
meas tran b when v(bl)=v30 fall=1
meas tran fl find v(e) at=11.1n
let th = b-a
set th_s = $&th
let flb = fl/vs
echo "scale 1 th $&th err $&flb"

* BISECTION ON SCALE
set lo = 1.3
set hi = 3.9
set rlo = 0
set rhi = 0
set n_s = 0
while $n_s < 7
  let mid = ($lo + $hi)/2
  set mid_s = $&mid
  alterparam sc = $mid_s
  reset
  tran 5p 11.2n uic
  meas tran vs find v(vdd) at=1n
  let v80=0.8*vs
  let v30=0.3*vs
  meas tran a when v(bl)=v80 fall=1
  meas tran b when v(bl)=v30 fall=1
  meas tran fl find v(e) at=11.1n
  let r = (b-a)/$th_s
  let flb = fl/vs
  echo "scale $mid_s ratio $&r err $&flb"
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

* A search that flagged at every scale, or at none, has no trip point, so it
* prints no ratio and the row fails
let ratio = ($rlo + $rhi)/2
let found = $rlo * $rhi
let th_ps = $th_s*1e12
echo "th_ps = $&th_ps"
if found > 0
  echo "trip_ratio = $&ratio"
else
  echo "trip: no trip point between scales 1.3 and 3.9"
end
echo "trip_scale = $hi"

* FLAG AHEAD OF DONE
* Just above the trip point FLAG sets at the end of the overlap, which is the
* latest set for a read, and DONE must still come after it. Both are
* measured against the capture, 0.24 ns after the clock falls at 10 ns.
alterparam sc = $hi
reset
tran 5p 11.2n uic
meas tran vs find v(vdd) at=1n
let half = 0.5*vs
meas tran t_flag when v(xcol.flag_t)=half rise=1 td=5n
meas tran t_done when v(xcol.done_t)=half rise=1 td=5n
let done_after_flag_ps = (t_done - t_flag)*1e12
let done_lead_ns = (10.24e-9 - t_done)*1e9
let flag_lead_ns = (10.24e-9 - t_flag)*1e9
echo "done_after_flag_ps = $&done_after_flag_ps"
echo "done_lead_ns = $&done_lead_ns"
echo "flag_lead_ns = $&flag_lead_ns"
.endc
.end
