transition detector block bench

* SUPPLIES
vdd VDD 0 {vdd}
.param tfall=0.37n

* HEALTHY FALL REFERENCE
xcell bl blb wl VDD 0 bitcell
cbl bl 0 25f
cblb blb 0 25f
vwl wl0 0 pwl(0 0 0.2n 0 0.3n {vdd})
rwl wl0 wl 100
.ic v(bl)={vdd} v(blb)={vdd} v(xcell.q)=0 v(xcell.qb)={vdd}

* RAMPS
* A linear ramp whose 80% to 30% fall is tfall runs rail to rail in 2 tfall
vh sh 0 pwl(0 {vdd} 1n {vdd} {1n+2*tfall} 0)
rh sh inh 1k
vs ss 0 pwl(0 {vdd} 1n {vdd} {1n+6*tfall} 0)
rs ss ins 1k
vq sq 0 pwl(0 {vdd} 1n {vdd} 21n 0)
rq sq inq 1k

* DETECTORS UNDER TEST
xdh inh pulseh lowh VDD 0 transition_detector
xds ins pulses lows VDD 0 transition_detector
xdq inq pulseq lowq VDD 0 transition_detector

* NEXT STAGES
xph pulseh arm clr flagh VDD 0 pulse_detector
xps pulses arm clr flags VDD 0 pulse_detector
xpq pulseq arm clr flagq VDD 0 pulse_detector
xeh flagh flagh lowh lowh rd clk errh VDD 0 err_register
xes flags flags lows lows rd clk errs VDD 0 err_register
xeq flagq flagq lowq lowq rd clk errq VDD 0 err_register
varm arm 0 0
vclr clr 0 {vdd}
vrd rd 0 0
vclk clk 0 0

.control
set num_threads=1
save bl xdq.h1 xdq.l1 inq pulseh pulses inh ins i(vq)
tran 5p 1.5n uic
meas tran vsupply find v(bl) at=0.1n
let v80 = 0.8*vsupply
let v30 = 0.3*vsupply
meas tran t80 when v(bl)=v80 fall=1
meas tran t30 when v(bl)=v30 fall=1
let th = t30 - t80
set th_s = $&th
set vs_s = $&vsupply
alterparam tfall = $th_s
reset

tran 5p 22n uic
let th = $th_s
let vsupply = $vs_s
let half = 0.5*vsupply
meas tran tqh when v(xdq.h1)=half rise=1 td=0.9n
meas tran tql when v(xdq.l1)=half rise=1 td=0.9n
meas tran v_high find v(inq) at=tqh
meas tran v_low find v(inq) at=tql
let k = (v_high - v_low)/(0.5*vsupply)
meas tran w_healthy trig v(pulseh) val=half rise=1 td=0.9n targ v(pulseh) val=half fall=1 td=0.9n
meas tran w_slow trig v(pulses) val=half rise=1 td=0.9n targ v(pulses) val=half fall=1 td=0.9n
let s_healthy = w_healthy - k*th
let s_slow = w_slow - 3*k*th
meas tran qin integ i(vq) from=0.5n to=21.5n
let cin = abs(qin)/vsupply

let th_ps = th*1e12
let w_healthy_ps = w_healthy*1e12
let w_slow_ps = w_slow*1e12
let s_healthy_ps = s_healthy*1e12
let s_slow_ps = s_slow*1e12
let cin_ff = cin*1e15
echo "th_ps = $&th_ps"
echo "v_high = $&v_high"
echo "v_low = $&v_low"
echo "k = $&k"
echo "w_healthy_ps = $&w_healthy_ps"
echo "w_slow_ps = $&w_slow_ps"
echo "s_healthy_ps = $&s_healthy_ps"
echo "s_slow_ps = $&s_slow_ps"
echo "cin_ff = $&cin_ff"
.endc
.end
