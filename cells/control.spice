* array control, input latches and strobes
.subckt control CLK EN WE A0 A1 A2 A3 AL0 AL1 AL2 AL3 LCLK WLEN PCHB SAE WEN RD ARM CLR ECLK VDD VSS VDDM

* CLOCK BUFFERS
xclknp clkn CLK VDDM VDDM sg13_lv_pmos w=0.8u l=0.13u     ; ARM driver
xclknn clkn CLK VSS VSS sg13_lv_nmos w=0.55u l=0.13u
xarmp ARM clkn VDDM VDDM sg13_lv_pmos w=2u l=0.13u         ; 32 pulse_detector inputs and wire, 39 fF, high well before the row rises
xarmn ARM clkn VSS VSS sg13_lv_nmos w=1.4u l=0.13u

* LATCH CLOCK
* LCLK is high while CLK is high or the replica wordline has not yet fallen.
* CLR and the latch clocks follow it, so the latches never open on a live row.
xlcnp1 lcs CLK VDD VDD sg13_lv_pmos w=4u l=0.13u
xlcnp2 lclkn quietn lcs VDD sg13_lv_pmos w=4u l=0.13u
xlcnn1 lclkn CLK VSS VSS sg13_lv_nmos w=2u l=0.13u     ; closes the latches two gates after CLK
xlcnn2 lclkn quietn VSS VSS sg13_lv_nmos w=2u l=0.13u
xlclkip lclki lclkn VDD VDD sg13_lv_pmos w=3.5u l=0.13u  ; latch clocks, WLEN gate, CLR driver
xlclkin lclki lclkn VSS VSS sg13_lv_nmos w=2.5u l=0.13u
xlclkp LCLK lclkn VDD VDD sg13_lv_pmos w=6u l=0.13u      ; 16 data latches and wire
xlclkn LCLK lclkn VSS VSS sg13_lv_nmos w=3u l=0.13u

* CAPTURE CLOCK
* ECLK follows LCLK, so ERR is captured once the replica wordline has fallen
* and no cell drives the bitlines any more. The monitors keep deciding until
* then. The precharge starts two gates ahead of the capture, and DONE falls
* only once the rising bitline has lifted LOW, which holds it past the
* capture by tens of picoseconds at the fast corners (note Error register
* cases).
xec1p ec1 lclkn VDDM VDDM sg13_lv_pmos w=0.45u l=0.13u   ; small, lclkn also times the latches
xec1n ec1 lclkn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xec2p eclkn ec1 VDDM VDDM sg13_lv_pmos w=1.1u l=0.13u
xec2n eclkn ec1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
xeclkp ECLK eclkn VDDM VDDM sg13_lv_pmos w=2.5u l=0.13u   ; 16 err_register clocks and wire, 37 fF
xeclkn ECLK eclkn VSS VSS sg13_lv_nmos w=1.75u l=0.13u

* MONITOR CLEAR
* CLR = NOR(lclki, lclki six inverters later). It falls with lclki as before,
* ahead of the rising row, but rises only after the delayed copy has fallen,
* so the capture, two gates behind ECLK's driver, closes before the flags and
* DONE clear.
xcd1p cd1 lclki VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xcd1n cd1 lclki VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xcd2p cd2 cd1 VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xcd2n cd2 cd1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xcd3p cd3 cd2 VDDM VDDM sg13_lv_pmos w=0.3u l=0.13u
xcd3n cd3 cd2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xcd4p cd4 cd3 VDDM VDDM sg13_lv_pmos w=0.6u l=0.13u
xcd4n cd4 cd3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcd5p cd5 cd4 VDDM VDDM sg13_lv_pmos w=0.6u l=0.13u
xcd5n cd5 cd4 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xcd6p clrd cd5 VDDM VDDM sg13_lv_pmos w=1.5u l=0.13u     ; drives the NOR's 5 um
xcd6n clrd cd5 VSS VSS sg13_lv_nmos w=1u l=0.13u
xclrp1 clrs lclki VDDM VDDM sg13_lv_pmos w=8u l=0.13u      ; keeps lclki's load near the old inverter's
xclrp2 CLR clrd clrs VDDM sg13_lv_pmos w=4u l=0.13u       ; the rise has the low phase to finish, so the stack is weak
xclrn1 CLR lclki VSS VSS sg13_lv_nmos w=6u l=0.13u         ; the release ahead of the row, as before
xclrn2 CLR clrd VSS VSS sg13_lv_nmos w=1u l=0.13u          ; only holds CLR low until clrd falls

* REPLICA ENABLE
* A copy of the WLEN gate without EN, so the replica fires in every cycle and
* LCLK, CLR and PCHB keep the same timing in idle cycles.
xrenp1 renn CLK VDD VDD sg13_lv_pmos w=4u l=0.13u       ; sizes and load as WLEN
xrenp2 renn lclki VDD VDD sg13_lv_pmos w=2u l=0.13u
xrenp3 renn VDD VDD VDD sg13_lv_pmos w=2u l=0.13u
xrenn1 renn lclki rens1 VSS sg13_lv_nmos w=3u l=0.13u
xrenn2 rens1 CLK rens2 VSS sg13_lv_nmos w=3u l=0.13u
xrenn3 rens2 VDD VSS VSS sg13_lv_nmos w=3u l=0.13u
xrenip ren renn VDD VDD sg13_lv_pmos w=10u l=0.13u
xrenin ren renn VSS VSS sg13_lv_nmos w=6u l=0.13u
xrenlp VDD ren VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16  ; the 16 row gates on WLEN
xrenln VSS ren VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16

* REPLICA WORDLINE
* Row gate and driver as in row_decoder, so the replica falls with the rows. Its
* lumped gate load lags a real row slightly, and the detector adds the margin.
xrrp1 rseln ren VDD VDD sg13_lv_pmos w=2u l=0.13u       ; as a row gate
xrrp2 rseln VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
xrrp3 rseln VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
xrrn1 rseln ren rrs1 VSS sg13_lv_nmos w=2u l=0.13u
xrrn2 rrs1 VDD rrs2 VSS sg13_lv_nmos w=2u l=0.13u
xrrn3 rrs2 VDD VSS VSS sg13_lv_nmos w=2u l=0.13u
xrwlp rwl rseln VDD VDD sg13_lv_pmos w=8u l=0.13u
xrwln rwl rseln VSS VSS sg13_lv_nmos w=8u l=0.13u
xrload VSS rwl VSS VSS sg13_lv_nmos w=20.4u l=1.5u ng=34 ; 32 bitcell access gates and 40 um of wire

* REPLICA DETECTOR
* A strong NMOS against a small PMOS puts the switching point low, so quiet
* rises only once the replica is near the bottom of its swing.
xdetp quiet rwl VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xdetn quiet rwl VSS VSS sg13_lv_nmos w=3u l=0.13u

* LOW-PHASE DELAY
* Ten inverters hold back everything that follows the replica's fall: the
* latches' opening, the precharge, the capture and the clear. A 3x read at
* ss 1.08 V 105 C finishes its comparison about 1.1 ns after CLK falls, and
* the precharge, which ends DONE, must still come after the capture.
xqd1p qd1 quiet VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xqd1n qd1 quiet VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xqd2p qd2 qd1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xqd2n qd2 qd1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xqd3p qd3 qd2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xqd3n qd3 qd2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xqd4p qd4 qd3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xqd4n qd4 qd3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xqd5p qd5 qd4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xqd5n qd5 qd4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xqd6p qd6 qd5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xqd6n qd6 qd5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xqd7p qd7 qd6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xqd7n qd7 qd6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xqd8p qd8 qd7 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xqd8n qd8 qd7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xqd9p qd9 qd8 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xqd9n qd9 qd8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xqd10p quietd qd9 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xqd10n quietd qd9 VSS VSS sg13_lv_nmos w=0.8u l=0.13u   ; drives the 4.5 um quietn inverter
xq1p quietn quietd VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xq1n quietn quietd VSS VSS sg13_lv_nmos w=3u l=0.13u     ; LCLK gate and quietb
xq2p quietb quietn VDD VDD sg13_lv_pmos w=6u l=0.13u
xq2n quietb quietn VSS VSS sg13_lv_nmos w=2u l=0.13u

* PRECHARGE STROBE
* A NAND of its own inverted clock and the replica status, two gates after the
* detector, so the precharge starts early enough in the low phase at ss_cold.
xpclkp pclk CLK VDD VDD sg13_lv_pmos w=3u l=0.13u
xpclkn pclk CLK VSS VSS sg13_lv_nmos w=3u l=0.13u
xpbp1 PCHB pclk VDD VDD sg13_lv_pmos w=6u l=0.13u         ; 16 precharge pairs and equalizers
xpbp2 PCHB quietb VDD VDD sg13_lv_pmos w=3u l=0.13u
xpbn1 PCHB quietb pbs VSS sg13_lv_nmos w=8u l=0.13u
xpbn2 pbs pclk VSS VSS sg13_lv_nmos w=8u l=0.13u

* INPUT LATCHES
* Transparent while LCLK is low. The clocked input inverter only drives the
* storage node, and the minimum clocked feedback never fights it.
xenip1 enx0 EN VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xenip2 enx lclki enx0 VDD sg13_lv_pmos w=0.75u l=0.13u
xenin2 enx lclkn enx1 VSS sg13_lv_nmos w=0.5u l=0.13u
xenin1 enx1 EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xenfp1 enf0 enl VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xenfp2 enx lclkn enf0 VDD sg13_lv_pmos w=0.15u l=0.13u
xenfn2 enx lclki enf1 VSS sg13_lv_nmos w=0.15u l=0.13u
xenfn1 enf1 enl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xenop enl enx VDD VDD sg13_lv_pmos w=1u l=0.13u          ; three enable gates
xenon enl enx VSS VSS sg13_lv_nmos w=0.7u l=0.13u

xweip1 wex0 WE VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xweip2 wex lclki wex0 VDD sg13_lv_pmos w=0.75u l=0.13u
xwein2 wex lclkn wex1 VSS sg13_lv_nmos w=0.5u l=0.13u
xwein1 wex1 WE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xwefp1 wef0 wel VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xwefp2 wex lclkn wef0 VDD sg13_lv_pmos w=0.15u l=0.13u
xwefn2 wex lclki wef1 VSS sg13_lv_nmos w=0.15u l=0.13u
xwefn1 wef1 wel VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xweop wel wex VDD VDD sg13_lv_pmos w=1u l=0.13u
xweon wel wex VSS VSS sg13_lv_nmos w=0.7u l=0.13u

xa0ip1 a0x0 A0 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xa0ip2 a0x lclki a0x0 VDD sg13_lv_pmos w=0.75u l=0.13u
xa0in2 a0x lclkn a0x1 VSS sg13_lv_nmos w=0.5u l=0.13u
xa0in1 a0x1 A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xa0fp1 a0f0 AL0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xa0fp2 a0x lclkn a0f0 VDD sg13_lv_pmos w=0.15u l=0.13u
xa0fn2 a0x lclki a0f1 VSS sg13_lv_nmos w=0.15u l=0.13u
xa0fn1 a0f1 AL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xa0op AL0 a0x VDD VDD sg13_lv_pmos w=1u l=0.13u          ; decoder inverter and wire
xa0on AL0 a0x VSS VSS sg13_lv_nmos w=0.7u l=0.13u

xa1ip1 a1x0 A1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xa1ip2 a1x lclki a1x0 VDD sg13_lv_pmos w=0.75u l=0.13u
xa1in2 a1x lclkn a1x1 VSS sg13_lv_nmos w=0.5u l=0.13u
xa1in1 a1x1 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xa1fp1 a1f0 AL1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xa1fp2 a1x lclkn a1f0 VDD sg13_lv_pmos w=0.15u l=0.13u
xa1fn2 a1x lclki a1f1 VSS sg13_lv_nmos w=0.15u l=0.13u
xa1fn1 a1f1 AL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xa1op AL1 a1x VDD VDD sg13_lv_pmos w=1u l=0.13u
xa1on AL1 a1x VSS VSS sg13_lv_nmos w=0.7u l=0.13u

xa2ip1 a2x0 A2 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xa2ip2 a2x lclki a2x0 VDD sg13_lv_pmos w=0.75u l=0.13u
xa2in2 a2x lclkn a2x1 VSS sg13_lv_nmos w=0.5u l=0.13u
xa2in1 a2x1 A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xa2fp1 a2f0 AL2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xa2fp2 a2x lclkn a2f0 VDD sg13_lv_pmos w=0.15u l=0.13u
xa2fn2 a2x lclki a2f1 VSS sg13_lv_nmos w=0.15u l=0.13u
xa2fn1 a2f1 AL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xa2op AL2 a2x VDD VDD sg13_lv_pmos w=1u l=0.13u
xa2on AL2 a2x VSS VSS sg13_lv_nmos w=0.7u l=0.13u

xa3ip1 a3x0 A3 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xa3ip2 a3x lclki a3x0 VDD sg13_lv_pmos w=0.75u l=0.13u
xa3in2 a3x lclkn a3x1 VSS sg13_lv_nmos w=0.5u l=0.13u
xa3in1 a3x1 A3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xa3fp1 a3f0 AL3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xa3fp2 a3x lclkn a3f0 VDD sg13_lv_pmos w=0.15u l=0.13u
xa3fn2 a3x lclki a3f1 VSS sg13_lv_nmos w=0.15u l=0.13u
xa3fn1 a3f1 AL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xa3op AL3 a3x VDD VDD sg13_lv_pmos w=1u l=0.13u
xa3on AL3 a3x VSS VSS sg13_lv_nmos w=0.7u l=0.13u

* WORDLINE ENABLE
xwlenp1 wlenn CLK VDD VDD sg13_lv_pmos w=4u l=0.13u      ; CLK releases every row
xwlenp2 wlenn lclki VDD VDD sg13_lv_pmos w=2u l=0.13u
xwlenp3 wlenn enl VDD VDD sg13_lv_pmos w=2u l=0.13u
xwlenn1 wlenn lclki wlens1 VSS sg13_lv_nmos w=3u l=0.13u
xwlenn2 wlens1 CLK wlens2 VSS sg13_lv_nmos w=3u l=0.13u
xwlenn3 wlens2 enl VSS VSS sg13_lv_nmos w=3u l=0.13u
xwlenp WLEN wlenn VDD VDD sg13_lv_pmos w=10u l=0.13u      ; 16 row gates, 64 um of gate
xwlenn WLEN wlenn VSS VSS sg13_lv_nmos w=6u l=0.13u

* READ AND WRITE ENABLES
xrdnp1 rdn enl VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xrdnp2 rdn wex VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xrdnn1 rdn enl rds VSS sg13_lv_nmos w=1u l=0.13u
xrdnn2 rds wex VSS VSS sg13_lv_nmos w=1u l=0.13u
xrdp RD rdn VDD VDD sg13_lv_pmos w=3.5u l=0.13u          ; 16 err_registers and wire
xrdn RD rdn VSS VSS sg13_lv_nmos w=2.5u l=0.13u

xwennp1 wenn CLK VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xwennp2 wenn enl VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xwennp3 wenn wel VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xwennn1 wenn CLK wens1 VSS sg13_lv_nmos w=1u l=0.13u
xwennn2 wens1 enl wens2 VSS sg13_lv_nmos w=1u l=0.13u
xwennn3 wens2 wel VSS VSS sg13_lv_nmos w=1u l=0.13u
xwenp WEN wenn VDD VDD sg13_lv_pmos w=3u l=0.13u          ; 16 write drivers and wire
xwenn WEN wenn VSS VSS sg13_lv_nmos w=2u l=0.13u

* SENSE ENABLE START
xsnp1 startn WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u     ; small, start drives about 6 fF
xsnp2 startn RD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xsnn1 startn WLEN sns VSS sg13_lv_nmos w=0.7u l=0.13u
xsnn2 sns RD VSS VSS sg13_lv_nmos w=0.7u l=0.13u
xstp start startn VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xstn start startn VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* SENSE DELAY CHAIN
* The stage discharges its node through a copy of the cell's read stack (access
* 0.6u/1.5u over pull-down 0.65u/0.13u) so its delay follows the cell current.
* The load is a 0.6/0.4 um gate rather than a full access gate, which would
* push SAE later. The falling edge is fast because the stage pull-up is a short
* PMOS.
xs1p s1n start VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xs1a s1n start s1m VSS sg13_lv_nmos w=0.6u l=1.5u
xs1d s1m start VSS VSS sg13_lv_nmos w=0.65u l=0.13u
xs1c VSS s1n VSS VSS sg13_lv_nmos w=0.6u l=0.4u        ; sets the differential at SAE
xs1ip s1 s1n VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xs1in s1 s1n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* SENSE ENABLE DRIVER
* ANDed with start again so SAE falls as soon as WLEN does
xsaenp1 saen s1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u      ; 9 um driver gate
xsaenp2 saen start VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xsaenn1 saen s1 saes VSS sg13_lv_nmos w=2u l=0.13u
xsaenn2 saes start VSS VSS sg13_lv_nmos w=2u l=0.13u
xsaep SAE saen VDD VDD sg13_lv_pmos w=6u l=0.13u           ; 16 sense amplifier enables and wire
xsaen SAE saen VSS VSS sg13_lv_nmos w=3u l=0.13u

.ends control
