# Wrong 3x read on the extraction

On the drawn column's extraction at tt, the read of a 0 from a cell at scale 3.19 (fall 3.05 times the healthy one) returns 1, although BL is 99 mV below BLB at SAE (`make wire-scale F=1` on commit f46cca0, extracted layout). The amplifier's own latch decides wrongly: outa falls 1.25 ns after the clock's rise, as it does in a read of 1, and setq sets the output latch (`signoff sim benches/extracted/extracted.toml reads --corner tt` on commit 5abf84c, which traces the amplifier's nets). The 3x read of a 1 at tt (98 mV) and both 3x reads at ss_cold (103 and 101 mV) return the right value, and so do the healthy reads with 302 to 333 mV. The same read fails with the monitor's wire scaled to 0.0234 (98 mV), so the failure does not come from the monitor's wire, and the trip search reads a 0 back as 1 from a cell at scale 4.0 at tt and at ss_cold (fall 3.7 and 4.0 times the healthy one; `make wire-scale F=0.0468 WIRE_BENCHES=wire_trip` on commit 5abf84c). ERR is high in these reads, but only because the monitor flags every read on this drawing, so once the monitor is mended such a read could go out wrong and unflagged.

## Cause

Not isolated by a run yet. The drawing loads the amplifier's two sides unequally: SAE couples 3.5 fF into outb and 0.7 fF into outa, outb carries 11.0 fF of wire in all against 8.7 fF on outa, and the input node ina couples 2.5 fF into the write driver's gblb where inb has no such neighbour (`build/extracted/column.spice`). A rising SAE that lifts outb more than outa lets outa fall first, which is a lean toward 1.

## Fix

Draw the amplifier's two sides as mirror images with the same neighbours, SAE symmetric over both outputs, and run the sense amplifier's offset bench and the silent-read bench on the extraction before the column is judged there.
