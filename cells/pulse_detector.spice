* Pulse detector with replica-bitline delay element
.subckt pulse_detector PULSE ARM CLR FLAG VDDM VSS

* CLEAR BUFFERS
xc1p clrb CLR VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xc1n clrb CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xc2p clrd clrb VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xc2n clrd clrb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* ARMED PULSE
xg1pa gob PULSE VDDM VDDM sg13_lv_pmos w=0.6u l=0.13u
xg1pb gob ARM VDDM VDDM sg13_lv_pmos w=0.6u l=0.13u
xg1na gob PULSE g1s VSS sg13_lv_nmos w=0.6u l=0.13u
xg1nb g1s ARM VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xg2p go gob VDDM VDDM sg13_lv_pmos w=2u l=0.13u  ; drives 16 fF of replica stack gates
xg2n go gob VSS VSS sg13_lv_nmos w=1u l=0.13u

* REPLICA BITLINE
* Exact copy of the cell's access and pull-down in series, so the discharge
* of the replica node follows the cell current at every corner
xra1 rep go rmid1 VSS sg13_lv_nmos w=0.45u l=1.05u
xrd1 rmid1 go VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xra2 rep go rmid2 VSS sg13_lv_nmos w=0.45u l=1.05u
xrd2 rmid2 go VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrc rep VSS cap_cmim w=3u l=3u

* REPLICA PRECHARGE TO V_H
* While CLR is high a gated copy of the detector's high-point first stage is
* closed on itself, so the replica node rests at V_H and its discharge to
* V_L takes k times its fall time, exactly like the bitline's pulse
xbp bh rep bvp VDDM sg13_lv_pmos w=0.5u l=0.13u
xbn1 bh rep bs1 VSS sg13_lv_nmos w=0.15u l=0.13u
xbn2 bs1 rep bs2 VSS sg13_lv_nmos w=0.15u l=0.13u
xbn3 bs2 rep bvn VSS sg13_lv_nmos w=0.15u l=0.13u
xbhp bvp clrb VDDM VDDM sg13_lv_pmos w=2u l=0.13u  ; wide switches keep V_H unshifted
xbhn bvn clrd VSS VSS sg13_lv_nmos w=1u l=0.13u
xbtn rep clrd bh VSS sg13_lv_nmos w=0.15u l=0.13u
xbtp rep clrb bh VDDM sg13_lv_pmos w=0.15u l=0.13u

* REPLICA LOW-POINT PATH
* Copy of the detector's low-point path, so its delay cancels in the skew
xd1n d1 rep VSS VSS sg13_lv_nmos w=0.3u l=0.3u
xd1p1 d1 rep d1s1 VDDM sg13_lv_pmos w=0.15u l=0.13u
xd1p2 d1s1 rep d1s2 VDDM sg13_lv_pmos w=0.15u l=0.13u
xd1p3 d1s2 rep VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u
xd2p d2 d1 VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u
xd2n d2 d1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xd3p dly d2 VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xd3n dly d2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* OVERLAP
xa1pa setb PULSE VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xa1pb setb dly VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xa1na setb PULSE a1s VSS sg13_lv_nmos w=0.3u l=0.13u
xa1nb a1s dly VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xa2p set setb VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xa2n set setb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* SET-CLEAR LATCH
* FLAG = NOR(CLR, flagb), flagb = NOR(set, FLAG), so CLR dominates
xf1pa f1s CLR VDDM VDDM sg13_lv_pmos w=0.6u l=0.13u
xf1pb FLAG flagb f1s VDDM sg13_lv_pmos w=0.6u l=0.13u
xf1na FLAG CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xf1nb FLAG flagb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xf2pa f2s set VDDM VDDM sg13_lv_pmos w=0.6u l=0.13u
xf2pb flagb FLAG f2s VDDM sg13_lv_pmos w=0.6u l=0.13u
xf2na flagb set VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xf2nb flagb FLAG VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends pulse_detector
