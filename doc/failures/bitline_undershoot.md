# Bitline undershoot below ground

At the end of every read the discharged bitline dips below ground, by 194 mV at tt in the monitor-power bench. The block bench `benches/blocks/undershoot.sp` writes the critical cell of the slice to 1 and then to 0, reads the 0 four times and measures the second read. The figures below were made before the first write of 1 was added, with the same read. Every figure below is from the schematic, run as

    signoff sim benches/blocks/blocks.toml undershoot --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| Lowest BL, mV | -194 | -188 | -155 | -156 | -225 |
| BL when the row has fallen to 1.0 V, mV | -44 | -18 | -58 | -16 | -73 |
| Lowest BL after the row's 50% fall, ps | 78 | 345 | 73 | 93 | 191 |
| PCHB falling after the row's 50% fall, ps | 233 | 345 | 180 | 285 | 192 |
| Lowest node of the selected cell, mV | -71 | -56 | -96 | -67 | -80 |
| Droop of an unselected cell holding 1 on BL, mV | 8.8 | 0.1 | 30.9 | 10.2 | 9.6 |

## Cause

The dip starts as the selected row begins to fall and has most of its depth within 100 ps of the row's 50% point. The access device is 0.6 by 1.5 um, about 14 fF of gate, and with BL at 0 V it is fully inverted, so about 10 fC of channel charge sits under it. When the row falls, roughly half of that charge leaves through the drain onto BL, which nothing drives once the cell is cut off. Half of 10 fC on a 30 fF bitline is about 170 mV, which agrees with the measured dip. At ss_cold and fs_cold the bitline keeps drifting down by a few tens of mV until the precharge starts, through the sense amplifier's input gate as the amplifier resets.

## Bound

The dip stays within 0.23 V of ground at every corner, below the forward turn-on of the bitline's junctions. An unselected access device then sees at most 0.23 V between gate and bitline, well below its threshold, so the cells holding 1 on that bitline lose at most 31 mV (ff_hot, where most of it is the hot leakage of the hold phase) and recover through their pull-ups. The precharge restores the bitline within the low phase, and the checkerboard reads and writes every bit correctly at the five corners. The dip lies below both switching points of the detectors, so they see no new crossing.

The long access device sets the healthy fall and the range of the degraded cell, so it stays. A clamp on the bitline would add load to the monitored node and was not tried. The figure is bounded, not removed.
