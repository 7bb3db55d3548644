# Input latches closed too close to the input change

LCLK was built as a NAND of the inverted clock and the replica status, followed by two inverters. At tt (schematic, benches/blocks/control_decoder.sp) LCLK reached 50% 250 ps after CLK, and 255 ps at ss_cold, while EN, WE, A and D start to change 0.3 ns after the rising edge. The write_driver data latch, which takes LCLK itself, had almost no hold margin.

Fix: a NOR of CLK and the replica status drives the latch clocks directly, and the LCLK driver was doubled. LCLK now rises 149 ps after CLK at tt and 204 ps at ss_cold.
