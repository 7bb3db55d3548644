# Precharge released too close to the rising row

When PCHB first became a NAND of the inverted clock and the replica status, it shared the clock inverter of ECLK and ARM. At fs_cold (schematic, benches/blocks/control_decoder.sp) PCHB reached 0.9 VDD only 43 ps before the selected row reached 0.1 VDD, against 93 ps before, because that inverter now carried 21 um of gate and released PCHB through a 3 um PMOS.

Fix: the PCHB NAND has its own clock inverter (P 3, N 3) and a 6 um PMOS on the clock input. PCHB now leads the row by at least 177 ps at every corner.
