# Sense amplifier read 1 as 0 with a NAND output latch

The latch outputs (outa, outb) first drove a NAND set-reset latch directly. The NAND input on one side sat on a conducting stack and the other on a floating one, so the gate capacitance on outa and outb depended on the Q held from the previous read. With 275 mV at SAE the heavier side lost the race, and the first read of 1 at tt returned 0 (benches/blocks/column_periphery.sp, tt, schematic).

Fix: each latch output drives one inverter of equal size (setq, clrq), and both inverters are in the same state while SAE is low, so the load no longer depends on Q. The set-reset latch is a NOR pair behind them.
