# Precharge started too late in the low phase

The first replica wordline had a pull-down one third as wide as a row driver, and PCHB waited two more weak inverters after LCLK. At tt (schematic, benches/blocks/control_decoder.sp) PCHB fell 1.34 ns after CLK fell, 640 ps after the wordline was below 0.1 VDD, which left the precharge almost none of its 1.5 ns to restore the bitlines. Most of the rest was the falling path to the rows: the clock went through two inverters before the WLEN gate, and the row gate released its driver through a 1 um PMOS.

Fix: CLK drives the WLEN gate and the replica enable directly, the WLEN PMOS of each row gate is 2 um, the row driver NMOS is 4 um, the replica pull-down is three quarters of a row driver and PCHB comes from a NOR of CLK and the replica status like LCLK. PCHB now falls 0.73 ns after CLK falls at tt and 1.08 ns at ss_cold, with at least 190 ps of margin to the rows at every corner.
