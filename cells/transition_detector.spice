* Bitline transition detector
.subckt transition_detector IN PULSE LOW VDDM VSS

* HIGH SWITCHING POINT PATH
* Both first stages switch in weak inversion at ss_cold, where their
* mismatch over the narrow window between V_H and V_L sets most of the trip
* ratio's spread, so they are as large as the bitline's loading allows
xh1p h1 IN VDDM VDDM sg13_lv_pmos w=0.35u l=0.3u  ; long for its lower threshold, which holds V_H up at ss_cold
xh1n1 h1 IN h1s1 VSS sg13_lv_nmos w=0.2u l=0.13u  ; stack sets V_H in weak inversion, widened for matching
xh1n2 h1s1 IN h1s2 VSS sg13_lv_nmos w=0.2u l=0.13u
xh1n3 h1s2 IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u

xh2p h2 h1 VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xh2n h2 h1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xh3p h3 h2 VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xh3n h3 h2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xh4p h4 h3 VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xh4n h4 h3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* LOW SWITCHING POINT PATH
xl1n l1 IN VSS VSS sg13_lv_nmos w=0.3u l=0.4u  ; sets V_L near Vtn, long for area and a low threshold
xl1p1 l1 IN l1s1 VDDM sg13_lv_pmos w=0.2u l=0.13u  ; widened with the high-point stack for a faster l1
xl1p2 l1s1 IN l1s2 VDDM sg13_lv_pmos w=0.2u l=0.13u
xl1p3 l1s2 IN VDDM VDDM sg13_lv_pmos w=0.2u l=0.13u

xl2p l2 l1 VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u  ; low threshold catches the slow rise of l1 early
xl2n l2 l1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xl3p l3 l2 VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xl3n l3 l2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xl4p LOW l3 VDDM VDDM sg13_lv_pmos w=0.6u l=0.13u  ; also drives the completion gate, copied in the low-point copy
xl4n LOW l3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* TRANSMISSION-GATE XNOR
xt1n xn h4 LOW VSS sg13_lv_nmos w=0.15u l=0.13u
xt1p xn h3 LOW VDDM sg13_lv_pmos w=0.3u l=0.13u
xt2n xn h3 l3 VSS sg13_lv_nmos w=0.15u l=0.13u
xt2p xn h4 l3 VDDM sg13_lv_pmos w=0.3u l=0.13u

* OUTPUT
xop PULSE xn VDDM VDDM sg13_lv_pmos w=0.6u l=0.13u
xon PULSE xn VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends transition_detector
