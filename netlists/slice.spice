* GOURD simulation slice
* Control, row decoder, the critical column and the critical row. The
* critical cell sits at the far end of both its wordline and its bitlines
* and is placed by the level above on BL, BLB and WLC. It stands in for the
* drawn column's row-15 cell, which is held unselected with its word line on
* VSS and loads the bitlines as a seventeenth cell.
.subckt slice_core CLK EN WE A0 A1 A2 A3 D Q ERR BL BLB MBL MBLB WLC VDD VDDM VDDMS VSS bitline_wire=6f

* CONTROL AND DECODER
xcontrol CLK EN WE A0 A1 A2 A3 al0 al1 al2 al3 lclk wlen pchb sae wen rd arm clr eclk VDD VSS VDDMS control
xdecoder al0 al1 al2 al3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDD VSS row_decoder

* CRITICAL COLUMN
xcolumn BL BLB MBL MBLB wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 VSS pchb sae wen lclk D Q arm clr rd eclk ERR VDD VDDM VSS column

* BITLINE WIRE
* About 40 um of Metal2 at 0.15 fF/um on each bitline, the schematic's
* estimate. The drawn column carries about 26 fF of wire on each bitline and
* its monitor input, so this estimate is optimistic until the slice runs on
* the extraction (note Drawn column heavier than its schematic). A slice on
* the extracted column sets bitline_wire=0, because the extraction already
* holds the drawn wire.
cwire_bl BL VSS {bitline_wire}
cwire_blb BLB VSS {bitline_wire}

* CRITICAL ROW WIRE
* About 40 um of Metal1 wordline in four pieces, 2 fF and 10 Ohm each
rwl15_a wl15 wl15_a 10
rwl15_b wl15_a wl15_b 10
rwl15_c wl15_b wl15_c 10
rwl15_d wl15_c WLC 10
cwl15_a wl15_a VSS 2f
cwl15_b wl15_b VSS 2f
cwl15_c wl15_c VSS 2f
cwl15_d WLC VSS 2f

* CRITICAL ROW LOADS
* The other 15 cells of the row, each on its own precharged bitline pair of
* 20 fF plus the cell, so that their read current and disturb are real
xrow0 bl0 blb0 wl15_a VDD VSS bitcell
xrowpre0 bl0 blb0 pchb VDD precharge
cbl0 bl0 VSS 20f
cblb0 blb0 VSS 20f
xrow1 bl1 blb1 wl15_a VDD VSS bitcell
xrowpre1 bl1 blb1 pchb VDD precharge
cbl1 bl1 VSS 20f
cblb1 blb1 VSS 20f
xrow2 bl2 blb2 wl15_a VDD VSS bitcell
xrowpre2 bl2 blb2 pchb VDD precharge
cbl2 bl2 VSS 20f
cblb2 blb2 VSS 20f
xrow3 bl3 blb3 wl15_a VDD VSS bitcell
xrowpre3 bl3 blb3 pchb VDD precharge
cbl3 bl3 VSS 20f
cblb3 blb3 VSS 20f
xrow4 bl4 blb4 wl15_a VDD VSS bitcell
xrowpre4 bl4 blb4 pchb VDD precharge
cbl4 bl4 VSS 20f
cblb4 blb4 VSS 20f
xrow5 bl5 blb5 wl15_b VDD VSS bitcell
xrowpre5 bl5 blb5 pchb VDD precharge
cbl5 bl5 VSS 20f
cblb5 blb5 VSS 20f
xrow6 bl6 blb6 wl15_b VDD VSS bitcell
xrowpre6 bl6 blb6 pchb VDD precharge
cbl6 bl6 VSS 20f
cblb6 blb6 VSS 20f
xrow7 bl7 blb7 wl15_b VDD VSS bitcell
xrowpre7 bl7 blb7 pchb VDD precharge
cbl7 bl7 VSS 20f
cblb7 blb7 VSS 20f
xrow8 bl8 blb8 wl15_b VDD VSS bitcell
xrowpre8 bl8 blb8 pchb VDD precharge
cbl8 bl8 VSS 20f
cblb8 blb8 VSS 20f
xrow9 bl9 blb9 wl15_b VDD VSS bitcell
xrowpre9 bl9 blb9 pchb VDD precharge
cbl9 bl9 VSS 20f
cblb9 blb9 VSS 20f
xrow10 bl10 blb10 wl15_c VDD VSS bitcell
xrowpre10 bl10 blb10 pchb VDD precharge
cbl10 bl10 VSS 20f
cblb10 blb10 VSS 20f
xrow11 bl11 blb11 wl15_c VDD VSS bitcell
xrowpre11 bl11 blb11 pchb VDD precharge
cbl11 bl11 VSS 20f
cblb11 blb11 VSS 20f
xrow12 bl12 blb12 wl15_c VDD VSS bitcell
xrowpre12 bl12 blb12 pchb VDD precharge
cbl12 bl12 VSS 20f
cblb12 blb12 VSS 20f
xrow13 bl13 blb13 wl15_c VDD VSS bitcell
xrowpre13 bl13 blb13 pchb VDD precharge
cbl13 bl13 VSS 20f
cblb13 blb13 VSS 20f
xrow14 bl14 blb14 wl15_c VDD VSS bitcell
xrowpre14 bl14 blb14 pchb VDD precharge
cbl14 bl14 VSS 20f
cblb14 blb14 VSS 20f

* OTHER ROWS
* 15 cells of gate (9.5 fF a cell, from the charge of 16 cells at tt) and
* 6 fF of wire on each wordline besides its cell in the critical column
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

* STROBE LOADS
* 15 times one column's largest gate load over the five corners
* (benches/blocks/strobe_loads.sp), plus 7 fF for about 40 um of wire across
* the columns. PCHB already carries the 15 precharge blocks of the critical
* row, so it gets the wire alone. ARM, CLR and ECLK were measured again once
* the error register took DONE in place of LOW. The other strobes keep their
* earlier values.
csae sae VSS 59f
cwen wen VSS 31f
clclk lclk VSS 40f
carm arm VSS 37f
cclr clr VSS 127f
crd rd VSS 54f
ceclk eclk VSS 35f
cpchb pchb VSS 6f

.ends slice_core

* GOURD slice with a healthy critical cell
.subckt slice CLK EN WE A0 A1 A2 A3 D Q ERR VDD VDDM VSS
xcore CLK EN WE A0 A1 A2 A3 D Q ERR bl blb bl blb wlc VDD VDDM VDDM VSS slice_core
xcritical bl blb wlc VDD VSS bitcell
.ends slice
