sense amplifier at 150 mV
* Reads of 1, 0, 1, 0 with the falling bitline held 150 mV below the one
* that stays at VDD, every 5 ns. SAE 50% points at 1.5, 6.5, 11.5, 16.5 ns.

.param rsrc=200 edge=0.1n dv=0.15

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0

* BITLINES
* 25 fF each, driven through 2 kOhm so that kickback shows as it would on a
* floating bitline for the first few hundred ps
vbl bl_s 0 pwl(0 {vdd} 5.5n {vdd} 5.8n {vdd-dv} 8.5n {vdd-dv} 8.6n {vdd} 15.5n {vdd} 15.8n {vdd-dv} 18.5n {vdd-dv} 18.6n {vdd})
vblb blb_s 0 pwl(0 {vdd} 0.5n {vdd} 0.8n {vdd-dv} 3.5n {vdd-dv} 3.6n {vdd} 10.5n {vdd} 10.8n {vdd-dv} 13.5n {vdd-dv} 13.6n {vdd})
rbl bl_s bl 2k
rblb blb_s blb 2k
cbl bl 0 25f
cblb blb 0 25f

* SENSE AMPLIFIER AND Q LOAD
xsa bl blb sae q VDD VSS sense_amp
cq q 0 20f
xqbuf qbuf q VDD VSS sg13g2_buf_1

vsae sae_s 0 pwl(0 0 1.45n 0 {1.45n+edge} {vdd} 3.45n {vdd} {3.45n+edge} 0
+ 6.45n 0 {6.45n+edge} {vdd} 8.45n {vdd} {8.45n+edge} 0
+ 11.45n 0 {11.45n+edge} {vdd} 13.45n {vdd} {13.45n+edge} 0
+ 16.45n 0 {16.45n+edge} {vdd} 18.45n {vdd} {18.45n+edge} 0)
rsae sae_s sae {rsrc}

.ic v(bl)={vdd} v(blb)={vdd} v(q)=0 v(xsa.outa)={vdd} v(xsa.outb)={vdd}
+ v(xsa.holdb)={vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
save bl blb sae q
tran 2p 20n uic
let vd = v(bl)[0]
let vhalf = 0.5*vd

meas tran q1 find v(q) at=3.4e-9
meas tran q2 find v(q) at=8.4e-9
meas tran q3 find v(q) at=13.4e-9
meas tran q4 find v(q) at=18.4e-9
let reads_correct = (q1 gt 0.9*vd) + (q2 lt 0.1*vd) + (q3 gt 0.9*vd) + (q4 lt 0.1*vd)
echo "reads_correct = $&reads_correct"

meas tran ts1 when v(sae)=vhalf rise=1
meas tran ts2 when v(sae)=vhalf rise=2
meas tran tq1 when v(q)=vhalf rise=1
meas tran tq2 when v(q)=vhalf fall=1
let sae_to_q_rise_ps = (tq1 - ts1)*1e12
let sae_to_q_fall_ps = (tq2 - ts2)*1e12
echo "sae_to_q_rise_ps = $&sae_to_q_rise_ps"
echo "sae_to_q_fall_ps = $&sae_to_q_fall_ps"

* KICKBACK
meas tran blmin min v(bl) from=1.3e-9 to=2.5e-9
meas tran blmax max v(bl) from=1.3e-9 to=2.5e-9
meas tran bl0 find v(bl) at=1.3e-9
meas tran blbmin min v(blb) from=6.3e-9 to=7.5e-9
meas tran blbmax max v(blb) from=6.3e-9 to=7.5e-9
meas tran blb0 find v(blb) at=6.3e-9
let kickback_mv = max(max(bl0 - blmin, blmax - bl0), max(blb0 - blbmin, blbmax - blb0))*1000
echo "kickback_mv = $&kickback_mv"
.endc
.end
