# Wrong 3x read on the extraction

On the drawn column's extraction at tt, the read of a 0 from a cell at scale 3.19 (fall 3.05 times the healthy one) returns 1, although BL is 99 mV below BLB at SAE (`make wire-scale F=1` on commit f46cca0, extracted layout). The 3x read of a 1 at tt (98 mV) and both 3x reads at ss_cold (103 and 101 mV) return the right value, and so do the healthy reads with 302 to 333 mV. ERR is high in that read, but only because it is high in every read on this drawing (note Error register's LOW path late on the extraction), so once the deadline is mended this read could go out wrong and unflagged.

## Cause

Not isolated yet. The amplifier's latch outputs carry unequal wire on the drawing, outb 11.0 fF against outa 8.7 fF, and on the schematic the gate load of the Q driver alone leaned the amplifier by about 10 mV before a dummy balanced it. No run has shown a lean of more than 99 mV toward 1 yet.

## Fix

Draw the amplifier's two sides with equal wire, and run the sense amplifier's offset bench and the silent-read bench on the extraction before the monitor is judged there.
