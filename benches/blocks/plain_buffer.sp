plain buffer delay element block bench
.param lbuf=0.23u

* PLAIN BUFFER CHAIN
* Seven inverters at L = 0.23 um set D to about 355 ps at tt, which with the
* detector's k and s there (0.376, 79 ps) is a trip ratio of 2.0. A longer
* channel gives the delay with fewer stages than minimum-length inverters.
.subckt plain_buffer IN OUT VDDM VSS
xp1 n1 IN VDDM VDDM sg13_lv_pmos w=0.3u l={lbuf}
xn1 n1 IN VSS VSS sg13_lv_nmos w=0.15u l={lbuf}
xp2 n2 n1 VDDM VDDM sg13_lv_pmos w=0.3u l={lbuf}
xn2 n2 n1 VSS VSS sg13_lv_nmos w=0.15u l={lbuf}
xp3 n3 n2 VDDM VDDM sg13_lv_pmos w=0.3u l={lbuf}
xn3 n3 n2 VSS VSS sg13_lv_nmos w=0.15u l={lbuf}
xp4 n4 n3 VDDM VDDM sg13_lv_pmos w=0.3u l={lbuf}
xn4 n4 n3 VSS VSS sg13_lv_nmos w=0.15u l={lbuf}
xp5 n5 n4 VDDM VDDM sg13_lv_pmos w=0.3u l={lbuf}
xn5 n5 n4 VSS VSS sg13_lv_nmos w=0.15u l={lbuf}
xp6 n6 n5 VDDM VDDM sg13_lv_pmos w=0.3u l={lbuf}
xn6 n6 n5 VSS VSS sg13_lv_nmos w=0.15u l={lbuf}
xp7 n7 n6 VDDM VDDM sg13_lv_pmos w=0.3u l={lbuf}
xn7 n7 n6 VSS VSS sg13_lv_nmos w=0.15u l={lbuf}
* last stage at minimum length so the AND input sees a sharp edge
xp8 OUT n7 VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xn8 OUT n7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends plain_buffer

* SUPPLIES
vdd VDD 0 {vdd}

* HEALTHY CELL ON 25 FF
xcell bl blb wl VDD 0 bitcell
cbl bl 0 25f
cblb blb 0 25f
vwl wl0 0 pwl(0 0 6n 0 6.1n {vdd})
rwl wl0 wl 100
.ic v(bl)={vdd} v(blb)={vdd} v(xcell.q)=0 v(xcell.qb)={vdd}

* PULSE THROUGH THE BUFFER INTO THE AND GATE
vpulse pulse0 0 pwl(0 0 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0)
rpulse pulse0 pulse 1k
xbuffer pulse delayed VDD 0 plain_buffer
xand overlap pulse delayed VDD 0 sg13g2_and2_1
cand overlap 0 2f

.control
set num_threads=1
save bl pulse delayed
tran 5p 10n uic
meas tran vsupply find v(bl) at=1n
let v80 = 0.8*vsupply
let v30 = 0.3*vsupply
let half = 0.5*vsupply
meas tran t80 when v(bl)=v80 fall=1
meas tran t30 when v(bl)=v30 fall=1
meas tran t_pulse_rise when v(pulse)=half rise=1 td=5.9n
meas tran t_delayed_rise when v(delayed)=half rise=1 td=5.9n
meas tran t_pulse_fall when v(pulse)=half fall=1 td=5.9n
meas tran t_delayed_fall when v(delayed)=half fall=1 td=5.9n
let th = t30 - t80
let delay = t_delayed_rise - t_pulse_rise
let th_ps = th*1e12
let d_ps = delay*1e12
let d_fall_ps = (t_delayed_fall - t_pulse_fall)*1e12
let d_over_th = delay/th
echo "th_ps = $&th_ps"
echo "d_ps = $&d_ps"
echo "d_fall_ps = $&d_fall_ps"
echo "d_over_th = $&d_over_th"
.endc
.end
