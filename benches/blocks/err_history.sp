error register LOW path after a long low phase

* SUPPLIES
.param scale_a=1 scale_b=3.6
vdd VDD 0 {vdd}
.include netlists/column.spice
.include benches/blocks/err_strobes_history.spice
.options method=gear reltol=1e-4 rshunt=1e12

* COLUMN
* Two cells on the slice's column, A on wla and B on wlb, one healthy and
* one narrowed for about a 3x fall. They are read in turn six times from the
* operating point, which the low phase holds, and twice more after a 1 us
* low phase. The 16 drawn cells stay unselected, so the bitlines carry one
* cell more than the slice's.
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

* START STATE
* Cells, the amplifier's output latch and the ERR flip-flop; every other
* node, the stacks' inner nodes among them, takes its operating point
.ic v(xa.q)=0 v(xa.qb)={vdd} v(xb.q)=0 v(xb.qb)={vdd}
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
save vdd e bl xcol.low_t xcol.flag_t xcol.xerr.none

* READS
* Run 0 has A healthy and B slow, run 1 the other way round. Reads 0 to 5
* are 10 ns apart from the operating point, read 6 follows a 1 us low phase
* and read 7 comes 10 ns after it. The LOW path is the fall of LOW to the
* fall of none, and the LOW margin is the fall of none after the set of the
* slow read's flag. Figures are numbered 10 run + read.
compose rises values 5e-9 15e-9 25e-9 35e-9 45e-9 55e-9 1060e-9 1070e-9
compose odd values 0 1 0 1 0 1 0 1
set run = 0
while $run < 2
  if $run = 1
    alterparam scale_a = 3.6
    alterparam scale_b = 1
  end
  reset
  tran 5p 1076.5n 0 200p
  meas tran vs find v(vdd) at=1n
  let half = 0.5*vs
  let v80 = 0.8*vs
  let v30 = 0.3*vs
  let index = 0
  while index < 8
    let rise = rises[index]
    let fall = rise + 5e-9
    let sample = fall + 1.5e-9
    set rise_s = $&rise
    set sample_s = $&sample
    let label = 10*$run + index
    set label_s = $&label
    meas tran t_low when v(xcol.low_t)=half fall=1 td=$rise_s
    meas tran t_none when v(xcol.xerr.none)=half fall=1 td=$rise_s
    meas tran t80 when v(bl)=v80 fall=1 td=$rise_s
    meas tran t30 when v(bl)=v30 fall=1 td=$rise_s
    meas tran err_at find v(e) at=$sample_s
    let low_path_ps = (t_none - t_low)*1e12
    let fall_ps = (t30 - t80)*1e12
    let err_bit = err_at/vs
    echo "low_path_ps_$label_s = $&low_path_ps"
    echo "fall_ps_$label_s = $&fall_ps"
    echo "err_$label_s = $&err_bit"
    let slow = abs(odd[index] - $run)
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
