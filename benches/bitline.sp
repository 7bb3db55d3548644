bitline capacitance of the drawn column

* SUPPLIES
vdd VDD 0 {vdd}
vddm VDDM 0 {vdd}

* COLUMN
* All rows off and the monitor inputs joined to the bitlines, as in use
xcol bl blb bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wen lclk d q arm clr rd eclk err VDD VDDM 0 column
cq q 0 20f
cerr err 0 20f

* STROBES
* The precharge holds both bitlines at VDD until 1 ns, then every strobe is idle
vpchb pchb_s 0 pwl(0 0 1n 0 1.1n {vdd})
rpchb pchb_s pchb 1k
vidle idle 0 0
rsae idle sae 1k
rwen idle wen 1k
rlclk idle lclk 1k
rd idle d 1k
rarm idle arm 1k
rrd idle rd 1k
reclk idle eclk 1k
vclr clr_s 0 {vdd}
rclr clr_s clr 1k

* DISCHARGE
* Each bitline falls through 20 kOhm from 2 ns, so the time from 90% to 50%
* of VDD is 20 kOhm x ln 1.8 x its capacitance
vdis dis 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
rdis_bl dis bl 20k
rdis_blb dis blb 20k

.options method=gear reltol=1e-4 rshunt=1e12
.nodeset v(bl)={vdd} v(blb)={vdd} v(q)=0 v(err)=0
.tran 10p 8n
.meas tran bl90 when v(bl)='0.9*vdd' fall=1
.meas tran bl50 when v(bl)='0.5*vdd' fall=1
.meas tran blb90 when v(blb)='0.9*vdd' fall=1
.meas tran blb50 when v(blb)='0.5*vdd' fall=1
.meas tran bl_ff param='(bl50-bl90)/(20e3*log(1.8))*1e15'
.meas tran blb_ff param='(blb50-blb90)/(20e3*log(1.8))*1e15'
.meas tran cap_ff param='max(bl_ff,blb_ff)'
.end
