bitline capacitance of the array alone

* SUPPLIES
vdd VDD 0 {vdd}

* ARRAY
* Every word line low
xarray bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD 0 array

* DISCHARGE
* Each bitline falls through 20 kOhm from 2 ns, so the time from 90% to 50%
* of VDD is 20 kOhm x ln 1.8 x its capacitance
vdis dis 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
rdis_bl dis bl 20k
rdis_blb dis blb 20k

.options method=gear reltol=1e-4 rshunt=1e12
.nodeset v(bl)={vdd} v(blb)={vdd}
.tran 10p 6n
.meas tran bl90 when v(bl)='0.9*vdd' fall=1
.meas tran bl50 when v(bl)='0.5*vdd' fall=1
.meas tran blb90 when v(blb)='0.9*vdd' fall=1
.meas tran blb50 when v(blb)='0.5*vdd' fall=1
.meas tran bl_ff param='(bl50-bl90)/(20e3*log(1.8))*1e15'
.meas tran blb_ff param='(blb50-blb90)/(20e3*log(1.8))*1e15'
.end
