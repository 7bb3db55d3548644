# StrongARM sense amplifier kicked the bitline by 156 mV

A StrongARM variant (input pair on a common tail switched by SAE, input drains reset to VDD) was tried to get gain from an input pair in saturation. In the column bench at tt it moved the bitline that stays high by 156 mV after SAE, lowered the apparent healthy fall to 0.27 ns and broke the precharge capacitance estimate (benches/blocks/column_periphery.sp, tt, schematic). The input gates go from about one threshold to full overdrive when the tail falls, and the charge comes from the floating bitline.

Fix: the input pair keeps its sources on VSS and its drains low while SAE is low, so the gates stay in inversion and SAE moves little of their charge. Kickback is 24 to 33 mV across the corners in the column bench.
