# Precharge still late after the bitcell grew

With the enlarged bitcell each row carries about 160 fF. In benches/blocks/control_decoder.sp at ss_cold (schematic) PCHB fell 1.08 ns after CLK fell, while the precharge needs up to about 0.67 ns after PCHB to bring the bitlines to 0.98 VDD within 1.5 ns. The rows themselves were below 0.1 VDD after about 0.6 ns, and 380 ps of margin followed before PCHB left 0.9 VDD. Most of that was the replica (a pull-down three quarters of a row driver, so it lagged the rows by over 100 ps) and a detector, NOR and driver chain of about 450 ps.

A first attempt fed the skewed detector straight into a PCHB NAND. That saved only 25 ps, because the weak detector PMOS then charged 14 um of gate and PCHB fell with a slow edge.

Fix: the row driver became P 8, N 8 and the WLEN NAND and driver were widened, so the rows are low about 100 ps sooner. The replica pull-down now equals a row driver, and the small detector is buffered by two inverters into a NAND of its own inverted clock, which drives PCHB. PCHB now falls 0.81 ns after CLK falls at ss_cold with 272 ps of margin to the rows, and the smallest margin is 133 ps at ff_hot.
