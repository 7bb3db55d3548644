setup_hold: input latches of EN, WE, A and D against the rising edge of CLK
.param tclk=10n
.param edge=100p
.param ts=300p
.param th=300p
.csparam tclk_value={tclk}
.csparam vdd_value={vdd}
.options method=gear reltol=1e-3 rshunt=1e12

vdd vdd 0 {vdd}

* CLOCK
* Rising edges start at 0.5, 1.5 and 2.5 tclk, so their 50% points are half an
* edge later, as the inputs' are.
vclk clks 0 pwl(0 0 {0.5*tclk} 0 {0.5*tclk+edge} {vdd} {tclk} {vdd} {tclk+edge} 0
+ {1.5*tclk} 0 {1.5*tclk+edge} {vdd} {2*tclk} {vdd} {2*tclk+edge} 0
+ {2.5*tclk} 0 {2.5*tclk+edge} {vdd} {3*tclk} {vdd} {3*tclk+edge} 0)
rclk clks clk 200

* SETUP INPUTS
* Every input rises ts before the second rising edge and falls ts before the
* third, so each latch must take a 1 and then a 0 at its setup time.
vsetup setups 0 pwl(0 0 {1.5*tclk-ts} 0 {1.5*tclk-ts+edge} {vdd} {2.5*tclk-ts} {vdd} {2.5*tclk-ts+edge} 0)

* HOLD INPUTS
* Every input is 1 at the second rising edge and falls th after it, then is 0
* at the third and rises th after it, so each latch must keep the level it
* had at the edge.
vhold holds 0 pwl(0 0 {1.2*tclk} 0 {1.2*tclk+edge} {vdd} {1.5*tclk+th} {vdd} {1.5*tclk+th+edge} 0
+ {2.5*tclk+th} 0 {2.5*tclk+th+edge} {vdd})

* CONTROL AND DATA LATCH, SETUP COPY
ren_s setups en_s 200
rwe_s setups we_s 200
ra0_s setups a0_s 200
ra1_s setups a1_s 200
ra2_s setups a2_s 200
ra3_s setups a3_s 200
rd_s setups d_s 200
xctl_s clk en_s we_s a0_s a1_s a2_s a3_s al0_s al1_s al2_s al3_s lclk_s wlen_s pchb_s sae_s wen_s rd_s arm_s clr_s eclk_s vdd 0 vdd control
xdec_s al0_s al1_s al2_s al3_s wlen_s wl0_s wl1_s wl2_s wl3_s wl4_s wl5_s wl6_s wl7_s wl8_s wl9_s wl10_s wl11_s wl12_s wl13_s wl14_s wl15_s vdd 0 row_decoder
xwd_s d_s lclk_s wen_s bl_s blb_s vdd 0 write_driver
xpre_s bl_s blb_s pchb_s vdd precharge

* CONTROL AND DATA LATCH, HOLD COPY
ren_h holds en_h 200
rwe_h holds we_h 200
ra0_h holds a0_h 200
ra1_h holds a1_h 200
ra2_h holds a2_h 200
ra3_h holds a3_h 200
rd_h holds d_h 200
xctl_h clk en_h we_h a0_h a1_h a2_h a3_h al0_h al1_h al2_h al3_h lclk_h wlen_h pchb_h sae_h wen_h rd_h arm_h clr_h eclk_h vdd 0 vdd control
xdec_h al0_h al1_h al2_h al3_h wlen_h wl0_h wl1_h wl2_h wl3_h wl4_h wl5_h wl6_h wl7_h wl8_h wl9_h wl10_h wl11_h wl12_h wl13_h wl14_h wl15_h vdd 0 row_decoder
xwd_h d_h lclk_h wen_h bl_h blb_h vdd 0 write_driver
xpre_h bl_h blb_h pchb_h vdd precharge

* LOADS
* Strobes and rows as in the slice: the other 15 columns' inputs and wire,
* each row's 16 access gates and wire, 25 fF bitlines
csae_s sae_s 0 60f
cwen_s wen_s 0 25f
clclk_s lclk_s 0 35f
carm_s arm_s 0 45f
cclr_s clr_s 0 45f
crd_s rd_s 0 25f
ceclk_s eclk_s 0 35f
cpchb_s pchb_s 0 6f
cbl_s bl_s 0 25f
cblb_s blb_s 0 25f
csae_h sae_h 0 60f
cwen_h wen_h 0 25f
clclk_h lclk_h 0 35f
carm_h arm_h 0 45f
cclr_h clr_h 0 45f
crd_h rd_h 0 25f
ceclk_h eclk_h 0 35f
cpchb_h pchb_h 0 6f
cbl_h bl_h 0 25f
cblb_h blb_h 0 25f
cwl0_s wl0_s 0 160f
cwl15_s wl15_s 0 160f
cwl0_h wl0_h 0 160f
cwl15_h wl15_h 0 160f

.control
set num_threads=1
save v(clk) v(xctl_s.enl) v(xctl_s.wel) v(al0_s) v(al1_s) v(al2_s) v(al3_s) v(xwd_s.data) v(xctl_h.enl) v(xctl_h.wel) v(al0_h) v(al1_h) v(al2_h) v(al3_h) v(xwd_h.data)
let half = 0.5*vdd_value
let stop = 3*tclk_value

* offsets from 450 ps before the edge's 50% point to 150 ps after it, 50 ps apart
let offsets = vector(13)*(-50e-12) + 450e-12
let count = length(offsets)
* each figure is the last offset that passed before the first that failed
let setup_en = 1
let setup_en_open = 1
let setup_we = 1
let setup_we_open = 1
let setup_a = 1
let setup_a_open = 1
let setup_d = 1
let setup_d_open = 1
let hold_en = 1
let hold_en_open = 1
let hold_we = 1
let hold_we_open = 1
let hold_a = 1
let hold_a_open = 1
let hold_d = 1
let hold_d_open = 1
let n = 0
while n < count
  let offset = offsets[n]
  alterparam ts = $&offset
  alterparam th = $&offset
  reset
  tran 20p $&stop
  * the latched level just before each following falling edge
  let at1 = 2*tclk_value - 0.2e-9
  let at2 = 3*tclk_value - 0.2e-9
  meas tran en1 find v(xctl_s.enl) at=$&at1
  meas tran en2 find v(xctl_s.enl) at=$&at2
  meas tran we1 find v(xctl_s.wel) at=$&at1
  meas tran we2 find v(xctl_s.wel) at=$&at2
  meas tran a01 find v(al0_s) at=$&at1
  meas tran a02 find v(al0_s) at=$&at2
  meas tran a31 find v(al3_s) at=$&at1
  meas tran a32 find v(al3_s) at=$&at2
  meas tran d1 find v(xwd_s.data) at=$&at1
  meas tran d2 find v(xwd_s.data) at=$&at2
  meas tran hen1 find v(xctl_h.enl) at=$&at1
  meas tran hen2 find v(xctl_h.enl) at=$&at2
  meas tran hwe1 find v(xctl_h.wel) at=$&at1
  meas tran hwe2 find v(xctl_h.wel) at=$&at2
  meas tran ha01 find v(al0_h) at=$&at1
  meas tran ha02 find v(al0_h) at=$&at2
  meas tran ha31 find v(al3_h) at=$&at1
  meas tran ha32 find v(al3_h) at=$&at2
  meas tran hd1 find v(xwd_h.data) at=$&at1
  meas tran hd2 find v(xwd_h.data) at=$&at2
  let pass_setup_en = en1 gt half and en2 lt half
  let pass_setup_we = we1 gt half and we2 lt half
  let pass_setup_a = a01 gt half and a02 lt half and a31 gt half and a32 lt half
  let pass_setup_d = d1 gt half and d2 lt half
  let pass_hold_en = hen1 gt half and hen2 lt half
  let pass_hold_we = hwe1 gt half and hwe2 lt half
  let pass_hold_a = ha01 gt half and ha02 lt half and ha31 gt half and ha32 lt half
  let pass_hold_d = hd1 gt half and hd2 lt half
  if setup_en_open = 1
    if pass_setup_en = 1
      let setup_en = offset
    else
      let setup_en_open = 0
    end
  end
  if setup_we_open = 1
    if pass_setup_we = 1
      let setup_we = offset
    else
      let setup_we_open = 0
    end
  end
  if setup_a_open = 1
    if pass_setup_a = 1
      let setup_a = offset
    else
      let setup_a_open = 0
    end
  end
  if setup_d_open = 1
    if pass_setup_d = 1
      let setup_d = offset
    else
      let setup_d_open = 0
    end
  end
  if hold_en_open = 1
    if pass_hold_en = 1
      let hold_en = offset
    else
      let hold_en_open = 0
    end
  end
  if hold_we_open = 1
    if pass_hold_we = 1
      let hold_we = offset
    else
      let hold_we_open = 0
    end
  end
  if hold_a_open = 1
    if pass_hold_a = 1
      let hold_a = offset
    else
      let hold_a_open = 0
    end
  end
  if hold_d_open = 1
    if pass_hold_d = 1
      let hold_d = offset
    else
      let hold_d_open = 0
    end
  end
  let n = n + 1
end

* a latch that never passed, or never failed inside the sweep, has no figure
if setup_en = 1 or setup_en_open = 1
  echo "setup_en: no boundary inside the sweep"
else
  let setup_en_ps = setup_en*1e12
  echo "setup_en_ps = $&setup_en_ps"
end
if setup_we = 1 or setup_we_open = 1
  echo "setup_we: no boundary inside the sweep"
else
  let setup_we_ps = setup_we*1e12
  echo "setup_we_ps = $&setup_we_ps"
end
if setup_a = 1 or setup_a_open = 1
  echo "setup_a: no boundary inside the sweep"
else
  let setup_a_ps = setup_a*1e12
  echo "setup_a_ps = $&setup_a_ps"
end
if setup_d = 1 or setup_d_open = 1
  echo "setup_d: no boundary inside the sweep"
else
  let setup_d_ps = setup_d*1e12
  echo "setup_d_ps = $&setup_d_ps"
end
if hold_en = 1 or hold_en_open = 1
  echo "hold_en: no boundary inside the sweep"
else
  let hold_en_ps = hold_en*1e12
  echo "hold_en_ps = $&hold_en_ps"
end
if hold_we = 1 or hold_we_open = 1
  echo "hold_we: no boundary inside the sweep"
else
  let hold_we_ps = hold_we*1e12
  echo "hold_we_ps = $&hold_we_ps"
end
if hold_a = 1 or hold_a_open = 1
  echo "hold_a: no boundary inside the sweep"
else
  let hold_a_ps = hold_a*1e12
  echo "hold_a_ps = $&hold_a_ps"
end
if hold_d = 1 or hold_d_open = 1
  echo "hold_d: no boundary inside the sweep"
else
  let hold_d_ps = hold_d*1e12
  echo "hold_d_ps = $&hold_d_ps"
end
.endc
.end
