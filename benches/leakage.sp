leakage: the 16 cells of a column in hold
.options method=gear reltol=1e-4

* ARRAY IN HOLD
* Bitlines held by the column's own precharge, on its own supply so that
* the current it passes into the cells is counted
xcell0 bl blb wl VDD 0 bitcell
xcell1 bl blb wl VDD 0 bitcell
xcell2 bl blb wl VDD 0 bitcell
xcell3 bl blb wl VDD 0 bitcell
xcell4 bl blb wl VDD 0 bitcell
xcell5 bl blb wl VDD 0 bitcell
xcell6 bl blb wl VDD 0 bitcell
xcell7 bl blb wl VDD 0 bitcell
xcell8 bl blb wl VDD 0 bitcell
xcell9 bl blb wl VDD 0 bitcell
xcell10 bl blb wl VDD 0 bitcell
xcell11 bl blb wl VDD 0 bitcell
xcell12 bl blb wl VDD 0 bitcell
xcell13 bl blb wl VDD 0 bitcell
xcell14 bl blb wl VDD 0 bitcell
xcell15 bl blb wl VDD 0 bitcell
xprecharge bl blb pchb VPRE precharge
cwire_bl bl 0 6f
cwire_blb blb 0 6f

* SUPPLIES AND CONTROLS
vdd VDD 0 {vdd}
vpre VPRE 0 {vdd}
vpchb pchb_source 0 0
rpchb pchb_source pchb 200
vwl wl_source 0 0
rwl wl_source wl 200

.ic
+ v(xcell0.q)={vdd} v(xcell0.qb)=0
+ v(xcell1.q)=0 v(xcell1.qb)={vdd}
+ v(xcell2.q)={vdd} v(xcell2.qb)=0
+ v(xcell3.q)=0 v(xcell3.qb)={vdd}
+ v(xcell4.q)={vdd} v(xcell4.qb)=0
+ v(xcell5.q)=0 v(xcell5.qb)={vdd}
+ v(xcell6.q)={vdd} v(xcell6.qb)=0
+ v(xcell7.q)=0 v(xcell7.qb)={vdd}
+ v(xcell8.q)={vdd} v(xcell8.qb)=0
+ v(xcell9.q)=0 v(xcell9.qb)={vdd}
+ v(xcell10.q)={vdd} v(xcell10.qb)=0
+ v(xcell11.q)=0 v(xcell11.qb)={vdd}
+ v(xcell12.q)={vdd} v(xcell12.qb)=0
+ v(xcell13.q)=0 v(xcell13.qb)={vdd}
+ v(xcell14.q)={vdd} v(xcell14.qb)=0
+ v(xcell15.q)=0 v(xcell15.qb)={vdd}

.control
set num_threads=1
save i(vdd) i(vpre)
tran 100p 30n
meas tran cell_current avg i(vdd) from=20n to=30n
meas tran bitline_current avg i(vpre) from=20n to=30n
let hold_na = -(cell_current + bitline_current)/16*1e9
echo "hold_na = $&hold_na"
.endc
.end
