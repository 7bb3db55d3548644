* Pulse detector with replica-bitline delay element
.subckt pulse_detector PULSE LOW ARM CLR FLAG DONE VDDM VSS

* CLEAR BUFFER
xc1p clrb CLR VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xc1n clrb CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* START ON THE RISING EDGE OF PULSE
* run is latched high by the armed pulse and cleared by CLR or once the
* second replica has passed V_H, because by then the comparison is decided
xs1pa pa PULSE VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xs1pb pa ARM VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xs1na pa PULSE s1s VSS sg13_lv_nmos w=0.3u l=0.13u
xs1nb s1s ARM VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xs2pa run pa VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xs2pb run runk VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xs2na run pa s2s VSS sg13_lv_nmos w=0.3u l=0.13u
xs2nb s2s runk VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xs3pa runk run VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xs3pb runk clrb VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xs3pc runk doneb VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xs3na runk run s3s1 VSS sg13_lv_nmos w=0.45u l=0.13u
xs3nb s3s1 clrb s3s2 VSS sg13_lv_nmos w=0.45u l=0.13u
xs3nc s3s2 doneb VSS VSS sg13_lv_nmos w=0.45u l=0.13u

* START ON THE FALLING EDGE OF PULSE
xt1p pb PULSE VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xt1n pb PULSE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xt2pa qa pb VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xt2pb qa run VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xt2na qa pb t2s VSS sg13_lv_nmos w=0.3u l=0.13u
xt2nb t2s run VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xt3p fall qa VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xt3n fall qa VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* SET-TIME SKEW
* Four inverters, each with a held-on series device at either rail, hold back
* the second replica's start by about eight gate delays. The latch needs an
* overlap of a few gate delays to set, and this skew takes the same gate
* delays out of D, so the trip ratio no longer rises where gates are slow
* against the fall (ss_cold). Six plain inverters were enough while a gate
* capacitor on each replica shortened D at ss_cold. A held-on stage switches
* about the charge of one plain inverter for the delay of two, because the
* held device's gate never swings and the node between the two devices stays
* near its rail.
xk1ph k1p VSS VDDM VDDM sg13_lv_pmos w=0.3u l=0.21u  ; held on, length sets the skew
xk1p skew1 fall k1p VDDM sg13_lv_pmos w=0.3u l=0.13u
xk1n skew1 fall k1n VSS sg13_lv_nmos w=0.15u l=0.13u
xk1nh k1n VDDM VSS VSS sg13_lv_nmos w=0.15u l=0.21u  ; held on
xk2ph k2p VSS VDDM VDDM sg13_lv_pmos w=0.3u l=0.21u
xk2p skew2 skew1 k2p VDDM sg13_lv_pmos w=0.3u l=0.13u
xk2n skew2 skew1 k2n VSS sg13_lv_nmos w=0.15u l=0.13u
xk2nh k2n VDDM VSS VSS sg13_lv_nmos w=0.15u l=0.21u
xk3ph k3p VSS VDDM VDDM sg13_lv_pmos w=0.3u l=0.21u
xk3p skew3 skew2 k3p VDDM sg13_lv_pmos w=0.3u l=0.13u
xk3n skew3 skew2 k3n VSS sg13_lv_nmos w=0.15u l=0.13u
xk3nh k3n VDDM VSS VSS sg13_lv_nmos w=0.15u l=0.21u
xk4ph k4p VSS VDDM VDDM sg13_lv_pmos w=0.3u l=0.21u
xk4p fallr skew3 k4p VDDM sg13_lv_pmos w=0.3u l=0.13u
xk4n fallr skew3 k4n VSS sg13_lv_nmos w=0.15u l=0.13u
xk4nh k4n VDDM VSS VSS sg13_lv_nmos w=0.15u l=0.21u

* REPLICA BITLINES
* Each is the cell's read stack at about a third of its widths. Its load is
* the doubled first stages of the copies it drives and the MIM capacitor
* behind a transmission gate. While CLR is high the replica is precharged to
* VDDM and the MIM capacitor is emptied. When CLR falls the two share charge,
* so the replica rests above V_H.
* The access device is held on and only the pull-down switches, so run and
* fallr carry no long gate.
xrpr repr clrb VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xrar repr VDDM rmidr VSS sg13_lv_nmos w=0.19u l=1.75u  ; length sets D, held on so its gate costs no charge
xrdr rmidr run VSS VSS sg13_lv_nmos w=0.21u l=0.13u
xrsnr repr clrb sider VSS sg13_lv_nmos w=0.3u l=0.13u
xrspr repr CLR sider VDDM sg13_lv_pmos w=0.3u l=0.13u
xrzr sider CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xrcr sider VSS cap_cmim w=1.45u l=1.45u  ; rest near 0.74 VDDM, where the high-point stages leak little

xrpf repf clrb VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xraf repf VDDM rmidf VSS sg13_lv_nmos w=0.19u l=1.75u
xrdf rmidf fallr VSS VSS sg13_lv_nmos w=0.21u l=0.13u
xrsnf repf clrb sidef VSS sg13_lv_nmos w=0.3u l=0.13u
xrspf repf CLR sidef VDDM sg13_lv_pmos w=0.3u l=0.13u
xrzf sidef CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xrcf sidef VSS cap_cmim w=1.45u l=1.45u

* FIRST REPLICA LOW-POINT PATH
* Copy of the detector's path from the bitline to the falling edge of PULSE.
* Its first stage is drawn twice at the detector's sizes, sharing the stack
* nodes, to halve its mismatch area without moving its switching point. The
* second half's second stage is a load only, so d1 sees the detector's load
* per half.
xd1n d1 repr VSS VSS sg13_lv_nmos w=0.3u l=0.4u  ; detector's size, twice
xd1nb d1 repr VSS VSS sg13_lv_nmos w=0.3u l=0.4u
xd1p1 d1 repr d1s1 VDDM sg13_lv_pmos w=0.2u l=0.13u
xd1p1b d1 repr d1s1 VDDM sg13_lv_pmos w=0.2u l=0.13u
xd1p2 d1s1 repr d1s2 VDDM sg13_lv_pmos w=0.2u l=0.13u
xd1p2b d1s1 repr d1s2 VDDM sg13_lv_pmos w=0.2u l=0.13u
xd1p3 d1s2 repr VDDM VDDM sg13_lv_pmos w=0.2u l=0.13u
xd1p3b d1s2 repr VDDM VDDM sg13_lv_pmos w=0.2u l=0.13u
* The stack's inner nodes are charged only when the replica falls, and at
* -40 C they hold that charge for many cycles, so the first read after
* power-up ran 100 ps late. They are set to VDDM in every clear instead.
xd1r1 d1s1 clrb VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u
xd1r2 d1s2 clrb VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u
xd2p d2 d1 VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u
xd2n d2 d1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xd2pb d2x d1 VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u  ; load of the second half, as d2
xd2nb d2x d1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xd3p d3 d2 VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xd3n d3 d2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xd4p d4 d3 VDDM VDDM sg13_lv_pmos w=0.6u l=0.13u
xd4n d4 d3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdt1n dx VSS d4 VSS sg13_lv_nmos w=0.15u l=0.13u  ; off half, load only
xdt1p dx VDDM d4 VDDM sg13_lv_pmos w=0.3u l=0.13u
xdt2n dx VDDM d3 VSS sg13_lv_nmos w=0.15u l=0.13u
xdt2p dx VSS d3 VDDM sg13_lv_pmos w=0.3u l=0.13u
xdlp dlx d4 VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u  ; load only, as the DONE gate on LOW
xdln dlx d4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xdop dlyb dx VDDM VDDM sg13_lv_pmos w=0.6u l=0.13u
xdon dlyb dx VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* FIRST REPLICA HIGH-POINT LOAD
* Doubled as the copy on the second replica, so both replicas carry the same
* gates
xdhp dh repr VDDM VDDM sg13_lv_pmos w=0.35u l=0.3u  ; detector's size, twice
xdhpb dh repr VDDM VDDM sg13_lv_pmos w=0.35u l=0.3u
xdhn1 dh repr dhs1 VSS sg13_lv_nmos w=0.2u l=0.13u
xdhn1b dh repr dhs1 VSS sg13_lv_nmos w=0.2u l=0.13u
xdhn2 dhs1 repr dhs2 VSS sg13_lv_nmos w=0.2u l=0.13u
xdhn2b dhs1 repr dhs2 VSS sg13_lv_nmos w=0.2u l=0.13u
xdhn3 dhs2 repr VSS VSS sg13_lv_nmos w=0.2u l=0.13u
xdhn3b dhs2 repr VSS VSS sg13_lv_nmos w=0.2u l=0.13u

* SECOND REPLICA HIGH-POINT PATH
* Copy of the detector's path from the bitline to the rising edge of PULSE,
* its first stage doubled as in the low-point copy
xe1p e1 repf VDDM VDDM sg13_lv_pmos w=0.35u l=0.3u  ; detector's size, twice
xe1pb e1 repf VDDM VDDM sg13_lv_pmos w=0.35u l=0.3u
xe1n1 e1 repf e1s1 VSS sg13_lv_nmos w=0.2u l=0.13u
xe1n1b e1 repf e1s1 VSS sg13_lv_nmos w=0.2u l=0.13u
xe1n2 e1s1 repf e1s2 VSS sg13_lv_nmos w=0.2u l=0.13u
xe1n2b e1s1 repf e1s2 VSS sg13_lv_nmos w=0.2u l=0.13u
xe1n3 e1s2 repf VSS VSS sg13_lv_nmos w=0.2u l=0.13u
xe1n3b e1s2 repf VSS VSS sg13_lv_nmos w=0.2u l=0.13u
xe2p e2 e1 VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xe2n e2 e1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xe2pb e2x e1 VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u  ; load of the second half, as e2
xe2nb e2x e1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xe3p e3 e2 VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xe3n e3 e2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xe4p e4 e3 VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xe4n e4 e3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xet1n ex e4 VDDM VSS sg13_lv_nmos w=0.15u l=0.13u
xet1p ex e3 VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xet2n ex e3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xet2p ex e4 VSS VDDM sg13_lv_pmos w=0.3u l=0.13u
xeop passed ex VDDM VDDM sg13_lv_pmos w=0.6u l=0.13u
xeon passed ex VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SECOND REPLICA LOW-POINT LOAD
* Doubled as the copy on the first replica
xelp1 el repf els1 VDDM sg13_lv_pmos w=0.2u l=0.13u
xelp1b el repf els1 VDDM sg13_lv_pmos w=0.2u l=0.13u
xelp2 els1 repf els2 VDDM sg13_lv_pmos w=0.2u l=0.13u
xelp2b els1 repf els2 VDDM sg13_lv_pmos w=0.2u l=0.13u
xelp3 els2 repf VDDM VDDM sg13_lv_pmos w=0.2u l=0.13u
xelp3b els2 repf VDDM VDDM sg13_lv_pmos w=0.2u l=0.13u
xelr1 els1 clrb VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u  ; inner nodes set in every clear, as in the first stage
xelr2 els2 clrb VDDM VDDM sg13_lv_pmos w=0.15u l=0.13u
xeln el repf VSS VSS sg13_lv_nmos w=0.3u l=0.4u  ; detector's size, twice
xelnb el repf VSS VSS sg13_lv_nmos w=0.3u l=0.4u

* OVERLAP
* set while the first replica is past V_L and the second not yet past V_H
xo1pa o1s passed VDDM VDDM sg13_lv_pmos w=1.2u l=0.13u
xo1pb set dlyb o1s VDDM sg13_lv_pmos w=1.2u l=0.13u
xo1na set passed VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xo1nb set dlyb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* SET-CLEAR LATCH
* FLAG = NOR(CLR, flagb), flagb = NOR(set, FLAG), so CLR dominates
xf1pa f1s CLR VDDM VDDM sg13_lv_pmos w=0.6u l=0.13u
xf1pb FLAG flagb f1s VDDM sg13_lv_pmos w=0.6u l=0.13u
xf1na FLAG CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xf1nb FLAG flagb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xf2pa f2s set VDDM VDDM sg13_lv_pmos w=0.6u l=0.13u
xf2pb flagb FLAG f2s VDDM sg13_lv_pmos w=0.6u l=0.13u
xf2na flagb set VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xf2nb flagb FLAG VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* COMPLETION
* DONE = passed and not LOW. Once the second replica is past V_H the overlap
* can no longer open, and LOW low shows that the bitline itself passed V_L,
* so an idle-bitline pulse that recovers never raises DONE. The inverter and
* the NOR add about the delay of the set-clear latch, so FLAG has settled
* when DONE rises.
xedp doneb passed VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xedn doneb passed VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xdnp1 dns LOW VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u  ; minimum, DONE drives one gate pair
xdnp2 DONE doneb dns VDDM sg13_lv_pmos w=0.3u l=0.13u
xdnn1 DONE LOW VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xdnn2 DONE doneb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

.ends pulse_detector
