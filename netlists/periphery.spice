* GOURD column periphery: precharge, sense amplifier and write driver
* Connected as in the column, for LVS of the hand-drawn periphery.
.subckt periphery BL BLB PCHB SAE WEN LCLK D Q VDD VSS
xprecharge BL BLB PCHB VDD precharge
xsense BL BLB SAE Q VDD VSS sense_amp
xwrite D LCLK WEN BL BLB VDD VSS write_driver
.ends periphery
