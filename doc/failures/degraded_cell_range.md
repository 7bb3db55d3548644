# A 3x fall was out of reach of the degraded cell

The first bitcell had a 0.45/1.05 um access device and a 0.5/0.13 um pull-down, so that a copy with both widths divided by 3 still sat at the model's 0.15 um minimum. In the slice's trip search at tt (schematic, `benches/trip.tcl`) the copy divided by 3 fell only 2.67 times slower than the healthy cell (0.846 ns against 0.317 ns), because a narrow device carries more current per micron than a wide one and the bitline's fixed capacitance does not shrink. The detect search could therefore never reach a 3x fall inside the model's range.

Fix: the access device is 0.6/1.5 um and the pull-down 0.65/0.13 um, so a copy divided by 4 stays at 0.15 um. On one cell and 25 fF the copy divided by 3.5 falls 3.1 to 3.3 times slower at every corner and the copy divided by 4 about 3.4 to 3.7 times. The longer access keeps the healthy fall where it was. The pull-up went from 0.3 um to 0.5 um long, because the copy divided by 4 did not write at ff_hot with the shorter one.
