# Drawn column heavier than its schematic

The first drawn column passes DRC and LVS, but its bitlines carry almost three times the capacitance that the monitor was sized for. The bitline bench of the column configuration discharges both bitlines through 20 kOhm with every row off and the monitor inputs joined to them, and reads the capacitance from the 90% to 50% time:

    signoff run signoff/column.toml
    signoff sim signoff/column.toml bitline --corner tt --schematic

| Netlist | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| Schematic, no wire, fF | 17.0 | | | | |
| Extracted column, worse bitline, fF | 65.7 | 64.4 | 69.2 (BLB) | 66.3 | 65.4 |

The schematic figure has no wire at all; the slice adds 6 fF a bitline as its wire estimate, so the monitor's replica and the healthy fall time assume about 23 fF. A first trial of the slice on the extraction read a healthy cell with an 80% to 30% fall of 2.5 ns instead of 0.35 ns at tt, because the monitor inputs were then carried to the bottom edge and the strobes ran the whole height of the column (that floorplan was dropped).

## Cause

The script draws every device on its own, in rows of one kind and well, with a channel of Metal3 tracks above each row and Metal4 slots between rows. That keeps DRC and LVS simple, but it spreads the column over 88 rows and 592 um of height, and the bitcell repeats every 6.4 um with seven tracks. On the extraction made from that layout (`signoff extract signoff/column.toml column`), BL has 35.9 fF of wire and its monitor input 18.7 fF more: about 10 fF to VSS, 6.8 fF to the 16 word lines that cross it, 3.5 fF to BLB and about 5 fF to the sense amplifier's inner nodes. The monitor's own nodes grow as much: the replica bitlines carry 27 to 37 fF of wire, CLR 91 fF, ARM 47 fF and the LOW and flag nets between the detector and the error register 46 to 67 fF, so the replica delay and the power would both move on the extraction even with light bitlines.

## Fix

Not made yet. The slice keeps simulating the schematic with its wire estimate, and `bitline_capacitance` (at most 25 fF) stands in `signoff/pending` with the figures above. The next drawing has to place the precharge, amplifier, write driver and both transition detectors within a few microns of the array, share diffusion in the bitcell and the detectors, and keep the monitor's replica and strobe nets inside one or two rows; the replica's MIM capacitors are then resized to the extracted bitline, which is a sizing change that reruns every monitor row.
