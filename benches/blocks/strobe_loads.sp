strobe loads of one column
* Each strobe of one column takes one rising edge from its own source while
* the others rest in their low-phase state. The charge that the edge draws,
* over the swing, is the column's load on that strobe.
.include netlists/column.spice

.param edge=100p rsrc=100

* SUPPLIES
vdd VDD 0 {vdd}
vddm VDDM 0 {vdd}

* COLUMN
* All rows off, so the precharge holds both bitlines at VDD throughout
xcolumn bl blb bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wen lclk d q arm clr rd eclk err VDD VDDM 0 column
vd d_s 0 0
rd_in d_s d {rsrc}
cq q 0 20f
xqbuf q_buffered q VDD 0 sg13g2_buf_1
cerr err 0 20f
xerrbuf err_buffered err VDD 0 sg13g2_buf_1

* STROBES
* One edge a strobe, 2 ns apart. CLR rests high, so it falls first and its
* rising edge back to rest is the one measured. PCHB comes last, because
* raising it lets the bitlines float.
vsae sae_s 0 pwl(0 0 1n 0 {1n+edge} {vdd} 2n {vdd} {2n+edge} 0)
rsae sae_s sae {rsrc}
vwen wen_s 0 pwl(0 0 3n 0 {3n+edge} {vdd} 4n {vdd} {4n+edge} 0)
rwen wen_s wen {rsrc}
vlclk lclk_s 0 pwl(0 0 5n 0 {5n+edge} {vdd} 6n {vdd} {6n+edge} 0)
rlclk lclk_s lclk {rsrc}
varm arm_s 0 pwl(0 0 7n 0 {7n+edge} {vdd} 8n {vdd} {8n+edge} 0)
rarm arm_s arm {rsrc}
vclr clr_s 0 pwl(0 {vdd} 8.5n {vdd} {8.5n+edge} 0 9n 0 {9n+edge} {vdd})
rclr clr_s clr {rsrc}
vrd rd_s 0 pwl(0 0 11n 0 {11n+edge} {vdd} 12n {vdd} {12n+edge} 0)
rrd rd_s rd {rsrc}
veclk eclk_s 0 pwl(0 0 13n 0 {13n+edge} {vdd} 14n {vdd} {14n+edge} 0)
reclk eclk_s eclk {rsrc}
vpchb pchb_s 0 pwl(0 0 15n 0 {15n+edge} {vdd} 16n {vdd} {16n+edge} 0)
rpchb pchb_s pchb {rsrc}

.ic v(bl)={vdd} v(blb)={vdd} v(q)=0 v(xcolumn.xsense.holdb)={vdd}
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save i(vsae) i(vwen) i(vlclk) i(varm) i(vclr) i(vrd) i(veclk) i(vpchb) vdd
tran 5p 17n
let supply = v(vdd)[0]

* charge from each source over the 0.9 ns after its rising edge, in fF
meas tran q_sae integ i(vsae) from=1n to=1.9n
meas tran q_wen integ i(vwen) from=3n to=3.9n
meas tran q_lclk integ i(vlclk) from=5n to=5.9n
meas tran q_arm integ i(varm) from=7n to=7.9n
meas tran q_clr integ i(vclr) from=9n to=9.9n
meas tran q_rd integ i(vrd) from=11n to=11.9n
meas tran q_eclk integ i(veclk) from=13n to=13.9n
meas tran q_pchb integ i(vpchb) from=15n to=15.9n
let c_sae_ff = -1e15*q_sae/supply
let c_wen_ff = -1e15*q_wen/supply
let c_lclk_ff = -1e15*q_lclk/supply
let c_arm_ff = -1e15*q_arm/supply
let c_clr_ff = -1e15*q_clr/supply
let c_rd_ff = -1e15*q_rd/supply
let c_eclk_ff = -1e15*q_eclk/supply
let c_pchb_ff = -1e15*q_pchb/supply
echo "c_sae_ff = $&c_sae_ff"
echo "c_wen_ff = $&c_wen_ff"
echo "c_lclk_ff = $&c_lclk_ff"
echo "c_arm_ff = $&c_arm_ff"
echo "c_clr_ff = $&c_clr_ff"
echo "c_rd_ff = $&c_rd_ff"
echo "c_eclk_ff = $&c_eclk_ff"
echo "c_pchb_ff = $&c_pchb_ff"
.endc
.end
