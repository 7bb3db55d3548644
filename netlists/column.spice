* GOURD column: 16 cells, periphery and both monitors
* The drawn column's schematic, with no estimated wire loads. Row 15 is the
* far end of the bitlines. MBL and MBLB are the monitor inputs, joined to BL
* and BLB in use.
.subckt column BL BLB MBL MBLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB SAE WEN LCLK D Q ARM CLR RD ECLK ERR VDD VDDM VSS

* ARRAY
xcell0 BL BLB WL0 VDD VSS bitcell
xcell1 BL BLB WL1 VDD VSS bitcell
xcell2 BL BLB WL2 VDD VSS bitcell
xcell3 BL BLB WL3 VDD VSS bitcell
xcell4 BL BLB WL4 VDD VSS bitcell
xcell5 BL BLB WL5 VDD VSS bitcell
xcell6 BL BLB WL6 VDD VSS bitcell
xcell7 BL BLB WL7 VDD VSS bitcell
xcell8 BL BLB WL8 VDD VSS bitcell
xcell9 BL BLB WL9 VDD VSS bitcell
xcell10 BL BLB WL10 VDD VSS bitcell
xcell11 BL BLB WL11 VDD VSS bitcell
xcell12 BL BLB WL12 VDD VSS bitcell
xcell13 BL BLB WL13 VDD VSS bitcell
xcell14 BL BLB WL14 VDD VSS bitcell
xcell15 BL BLB WL15 VDD VSS bitcell

* PERIPHERY
xprecharge BL BLB PCHB VDD precharge
xsense BL BLB SAE Q VDD VSS sense_amp
xwrite D LCLK WEN BL BLB VDD VSS write_driver

* MONITORS
xdetect_t MBL pulse_t low_t VDDM VSS transition_detector
xdetect_c MBLB pulse_c low_c VDDM VSS transition_detector
xpulse_t pulse_t low_t ARM CLR flag_t done_t VDDM VSS pulse_detector
xpulse_c pulse_c low_c ARM CLR flag_c done_c VDDM VSS pulse_detector
xerr flag_t flag_c done_t done_c RD ECLK ERR VDDM VSS err_register

.ends column
