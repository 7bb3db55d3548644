# Drawn column heavier than its schematic

The drawn column passes DRC and LVS, but its bitlines carry much more capacitance than the monitor was sized for. The bitline bench of the column configuration discharges both bitlines through 20 kOhm with every row off and the monitor inputs joined to them, and reads the capacitance from the 90% to 50% time:

    signoff run signoff/column.toml
    signoff sim signoff/column.toml bitline --corner tt --schematic

The schematic gives 17.0 fF at tt with no wire. The slice adds 6 fF a bitline as its wire estimate, so the monitor's replica and the healthy fall time assume about 23 fF, and the row `bitline_capacitance` holds the drawn column to 25 fF.

## Attempts

| Drawing | Column, um | BL wire, fF | Monitor input wire, fF | Worse bitline, fF (tt / ss_cold / ff_hot / sf_hot / fs_cold) |
|---|---|---|---|---|
| 1. Generic rows 36 um wide; monitor inputs and strobes carried to the bottom edge | 36.4 x 428 | 65.5 | 108 | not run |
| 2. Rows at the bitcell's pitch; strobes across the column; monitors above the array | 20.9 x 592 | 35.9 | 18.7 | 65.7 / 64.4 / 69.2 / 66.3 / 65.4 |
| 3. Hand-drawn bitcell with Metal2 bitlines; every device on a bitline or monitor input in rows next to the array; bitlines on the lowest tracks | 18.0 x 626 | 16.3 | 9.8 | 41.0 / 39.4 / 42.6 / 40.9 / 40.8 |

The wire figures are the sums of the capacitors on each net in `build/extracted/column.spice` (`signoff extract signoff/column.toml column`); the last column is the bitline bench of `signoff run signoff/column.toml`. Attempt 1 was measured only by its extraction, and a slice run on it read a healthy cell with an 80% to 30% fall of 2.5 ns instead of 0.35 ns at tt.

## Cause

The periphery and monitors are drawn by a generic script: every transistor on its own, with its source, drain and gate carried on three parallel Metal2 stubs into a channel of Metal3 tracks, and Metal4 slots between rows. That keeps DRC and LVS simple, but each device takes about 2.3 by 5 um, the monitors fill 60 rows, and each gate stub runs beside its own drain's. On attempt 3, BL's remaining wire is about 6.3 fF to VSS (the substrate and the cells' rails), 3.2 fF to VDD, 2.4 fF to BLB, 1.6 fF to the word lines and 1.5 fF to the periphery, and the monitor input adds 5 to 7 fF to the detector's own nodes.

The monitor's inner nets grow much more than the bitline: the replica bitlines carry 33 to 44 fF of wire, CLR 112 fF, ARM 38 fF, and the LOW and flag nets from the detectors to the error register 89 to 95 fF, because those nets cross tens of rows. A slice run on the extraction of attempt 3 (checkerboard at tt, in a scratch copy with the column's layout listed in `signoff/gourd.toml`) read every bit correctly with an access of 1.84 ns, but its healthy fall was 0.74 ns instead of 0.37 ns and ERR rose on 4 healthy reads, so the monitor trips below the healthy fall on the drawn column.

## Fix

Not made yet. The slice keeps simulating the schematic with its wire estimate, and `bitline_capacitance` stands in `signoff/pending`. The monitors need a dense drawing (shared diffusion, inverter pairs on one gate line, short runs between the detector, pulse detector and error register), and then the replica's MIM capacitors and copies are resized against the extracted bitline and replica nets, which reruns every monitor row on the extraction.
