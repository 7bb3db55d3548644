* Strobe timing copy for the error register case benches
* The slice's control block and row decoder with the slice's loads for all
* 16 columns, so that a column bench can take its strobe times at the corner
* it runs at. The critical row is the slice's, with the critical cell at the
* far end of its wordline on its own precharged bitlines.
.subckt strobe_timing CLK WE LCLK PCHB SAE WEN RD ARM CLR ECLK WLC VDD VDDM VSS

* CONTROL AND DECODER
* Row 15 is selected in every cycle.
xcontrol CLK VDD WE VDD VDD VDD VDD al0 al1 al2 al3 LCLK wlen PCHB SAE WEN RD ARM CLR ECLK VDD VSS VDDM control
xdecoder al0 al1 al2 al3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDD VSS row_decoder

* STROBE LOADS
* The slice's load for 15 columns plus one column's gates
csae SAE VSS 62f
cwen WEN VSS 33f
clclk LCLK VSS 42f
carm ARM VSS 39f
cclr CLR VSS 134f
crd RD VSS 57f
ceclk ECLK VSS 37f
cpchb PCHB VSS 6f
xprecharge bl bl PCHB VDD precharge  ; the critical column's precharge

* OTHER ROWS
cwl0 wl0 VSS 150f
cwl1 wl1 VSS 150f
cwl2 wl2 VSS 150f
cwl3 wl3 VSS 150f
cwl4 wl4 VSS 150f
cwl5 wl5 VSS 150f
cwl6 wl6 VSS 150f
cwl7 wl7 VSS 150f
cwl8 wl8 VSS 150f
cwl9 wl9 VSS 150f
cwl10 wl10 VSS 150f
cwl11 wl11 VSS 150f
cwl12 wl12 VSS 150f
cwl13 wl13 VSS 150f
cwl14 wl14 VSS 150f

* CRITICAL ROW
rwl15_a wl15 wl15_a 10
rwl15_b wl15_a wl15_b 10
rwl15_c wl15_b wl15_c 10
rwl15_d wl15_c WLC 10
cwl15_a wl15_a VSS 2f
cwl15_b wl15_b VSS 2f
cwl15_c wl15_c VSS 2f
cwl15_d WLC VSS 2f
xcritical bl bl WLC VDD VSS bitcell
cbl bl VSS 25f
xrow0 bl0 blb0 wl15_a VDD VSS bitcell
xrowpre0 bl0 blb0 PCHB VDD precharge
cbl0 bl0 VSS 20f
cblb0 blb0 VSS 20f
xrow1 bl1 blb1 wl15_a VDD VSS bitcell
xrowpre1 bl1 blb1 PCHB VDD precharge
cbl1 bl1 VSS 20f
cblb1 blb1 VSS 20f
xrow2 bl2 blb2 wl15_a VDD VSS bitcell
xrowpre2 bl2 blb2 PCHB VDD precharge
cbl2 bl2 VSS 20f
cblb2 blb2 VSS 20f
xrow3 bl3 blb3 wl15_a VDD VSS bitcell
xrowpre3 bl3 blb3 PCHB VDD precharge
cbl3 bl3 VSS 20f
cblb3 blb3 VSS 20f
xrow4 bl4 blb4 wl15_a VDD VSS bitcell
xrowpre4 bl4 blb4 PCHB VDD precharge
cbl4 bl4 VSS 20f
cblb4 blb4 VSS 20f
xrow5 bl5 blb5 wl15_b VDD VSS bitcell
xrowpre5 bl5 blb5 PCHB VDD precharge
cbl5 bl5 VSS 20f
cblb5 blb5 VSS 20f
xrow6 bl6 blb6 wl15_b VDD VSS bitcell
xrowpre6 bl6 blb6 PCHB VDD precharge
cbl6 bl6 VSS 20f
cblb6 blb6 VSS 20f
xrow7 bl7 blb7 wl15_b VDD VSS bitcell
xrowpre7 bl7 blb7 PCHB VDD precharge
cbl7 bl7 VSS 20f
cblb7 blb7 VSS 20f
xrow8 bl8 blb8 wl15_b VDD VSS bitcell
xrowpre8 bl8 blb8 PCHB VDD precharge
cbl8 bl8 VSS 20f
cblb8 blb8 VSS 20f
xrow9 bl9 blb9 wl15_b VDD VSS bitcell
xrowpre9 bl9 blb9 PCHB VDD precharge
cbl9 bl9 VSS 20f
cblb9 blb9 VSS 20f
xrow10 bl10 blb10 wl15_c VDD VSS bitcell
xrowpre10 bl10 blb10 PCHB VDD precharge
cbl10 bl10 VSS 20f
cblb10 blb10 VSS 20f
xrow11 bl11 blb11 wl15_c VDD VSS bitcell
xrowpre11 bl11 blb11 PCHB VDD precharge
cbl11 bl11 VSS 20f
cblb11 blb11 VSS 20f
xrow12 bl12 blb12 wl15_c VDD VSS bitcell
xrowpre12 bl12 blb12 PCHB VDD precharge
cbl12 bl12 VSS 20f
cblb12 blb12 VSS 20f
xrow13 bl13 blb13 wl15_c VDD VSS bitcell
xrowpre13 bl13 blb13 PCHB VDD precharge
cbl13 bl13 VSS 20f
cblb13 blb13 VSS 20f
xrow14 bl14 blb14 wl15_c VDD VSS bitcell
xrowpre14 bl14 blb14 PCHB VDD precharge
cbl14 bl14 VSS 20f
cblb14 blb14 VSS 20f

.ends strobe_timing
