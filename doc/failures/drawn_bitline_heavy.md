# Drawn column heavier than its schematic

The drawn column passes DRC and LVS, but its bitlines and its monitor's nets carry much more capacitance than the monitor was sized for. The bitline bench of the column configuration discharges both bitlines through 20 kOhm with every row off and the monitor inputs joined to them, and reads the capacitance from the 90% to 50% time:

    signoff run signoff/column.toml
    signoff sim signoff/column.toml bitline --corner tt --schematic

The schematic gives 17.0 fF at tt with no wire. The slice adds 6 fF a bitline as its wire estimate, so the monitor's replica and the healthy fall time assume about 23 fF, and the row `bitline_capacitance` holds the drawn column to 25 fF.

## Attempts

| Drawing | Column, um | BL / BLB wire, fF | MBL / MBLB wire, fF | CLR, ARM, low_t wire, fF | Replica nets (repr / repf of xpulse_t), fF | Worse bitline, fF (tt / ss_cold / ff_hot / sf_hot / fs_cold) |
|---|---|---|---|---|---|---|
| 1. Generic rows 36 um wide; monitor inputs and strobes carried to the bottom edge | 36.4 x 428 | 65.5 | 108 | | | not run |
| 2. Rows at the bitcell's pitch; strobes across the column; monitors above the array | 20.9 x 592 | 35.9 | 18.7 | | | 65.7 / 64.4 / 69.2 / 66.3 / 65.4 |
| 3. Hand-drawn bitcell with Metal2 bitlines; every device on a bitline or monitor input in rows next to the array; bitlines on the lowest tracks | 18.0 x 626 | 16.3 / 17.0 | 9.8 | 111, 38, 98 | 35 / 43 | 41.0 / 39.4 / 42.6 / 40.9 / 40.8 |
| 4. Gate contacts below the diffusion, so a device takes 1.35 um; tracks over the devices; sections split across rows (commit 365ff1f) | 18.6 x 309 | 13.5 / 14.1 | 4.6 / 7.9 | 66, 32, 54 | 26 / 30 | 32.6 to 34.0 over the five corners, 34.0 at ff_hot |
| 5. Two tiers a row, each PMOS over the NMOS it pairs with, sources on Metal1 rails, slots 1 um apart (commit 8b11c0d) | 18.0 x 356 | 13.6 / 12.3 | 7.2 / 10.4 | 45, 20, 31 | 19 / 19 | 34.3 / 33.1 / 35.9 / 34.4 / 34.1 |
| 6. As 5 with the bitlines on Metal4 over a via stack in every cell (not kept) | 18.0 x 356 | | | | | 34.8 at tt |

The wire figures are the sums of the capacitors on each net in `build/extracted/column.spice` (`signoff extract signoff/column.toml column`); the last column is the bitline bench of `signoff run signoff/column.toml`. Attempt 1 was measured only by its extraction. The bench figures of attempt 4 come from its drawing after its area fixes, and its wire figures from the same drawing. Drawing 5 is the one in the repository.

## Cause

Most of a bitline's load is in the cells. The array alone, cut out of the drawing and extracted on its own, puts 8.9 fF of wire on BL with Metal2 bitlines (drawing 3, 4.6 fF of it to the substrate) and 9.0 fF with Metal4 ones (drawing 6, 6.1 fF to the substrate). The kit's extraction rules give a Metal2 edge 34.8 aF/um to the substrate and a Metal4 edge 29.1 aF/um, so the 72 um of bitline over 16 cells of 4.5 um carry at least 4.2 fF on any layer, and the drain's contact and pads in every cell add the rest, which is why the Metal4 bitlines of attempt 6 gained nothing. The schematic's 17.0 fF of junctions and gates already holds the periphery and both monitor inputs (the 16 cells' own devices give 8.5 fF), so with the array's 8.9 fF of wire the bitline reaches 26 fF before any wire of the periphery or the monitor input, above the row's 25 fF. The 16 cells cut out of the drawing and extracted alone measure 16.1 fF on the bitline bench at tt (note Hand-drawn bitcell and array). The row cannot be met with the present cell (0.6/1.5 um access device, three device rows a cell), only with a shorter cell or cells mirrored in pairs that share their bitline contact, and a lighter monitor input.

The monitor's nets are heavier still against their own loads. The periphery is drawn by a generic script, one device at a time with a Metal2 stub from every terminal to a Metal3 track, so each net picks up its track and its stubs, and its neighbours' coupling over the whole length. Drawing 5 halved the worst nets of drawing 3, but CLR still carries 45 fF, the LOW lines about 31 fF, and each replica bitline about 19 fF against a designed load of a few fF.

## Slice on the extraction

A trial switched the slice to the extraction of drawing 5 (commit 8b11c0d) at tt, in a scratch branch with the column listed with its layout in `signoff/gourd.toml`, the flat names of the extracted column in the slice's initial conditions, and no nodeset. The slice still added its 6 fF bitline wire estimate.

| Run | Figure on the extraction | On the schematic |
|---|---|---|
| `trip` at tt | healthy 80% to 30% fall 0.634 ns, and ERR already high on the healthy read (scale 1.0), so the search has no trip point | fall 0.369 ns, trip ratio 1.90 |
| `monpower` at tt | 43.0 uW per bitline: 823 fJ a read from the column's VDDM, and 605 fJ from the ARM, CLR and ECLK drivers, of which the column is charged a sixteenth | 14.94 uW: 268 fJ and 490 fJ |

So on the drawn column the monitor flags healthy reads and draws three times its power limit. The heavier bitline slows the healthy fall by 1.7 times while the replicas' delay grows less, and the wire on the monitor's own switching nets triples the column's VDDM energy.

## Fix

Not made yet, and the slice keeps simulating the schematic. `bitline_capacitance` and `column_layout` stand in `signoff/pending` with these figures. Two things are needed. First, a drawing of the monitor and its strobes that is dense by hand rather than by the generic rows (shared diffusion, the replicas and their copies in one cluster, CLR and ARM over a few rows), because the monitor power cannot be met with tens of fF on its switching nets. Second, the cell and the monitor centred on the bitline that a drawing of this cell can reach (about 30 fF), either with a shorter cell or by resizing the replicas against the extraction, after which every monitor row is run again on the extraction.

The command benches of the slice (trip, detect, silent and start-up) now read the netlist that signoff hands them: when it holds the column, they leave out the column's schematic, give the column's inner nets their flat extracted names and run without the nodeset, which names the schematic's nodes (`::gourd::slicerun::column_files`, tested in `tests/slicerun.test`). They also set the slice's bitline wire estimate to zero there, so the drawn wire is not counted twice, and `make extracted-reads` runs them on the present drawing (note Slice on the extracted column). The deck benches' generated initial conditions (`benches/stimulus/contents_*.spice`) and nodesets still name the schematic's nodes, so the deck benches cannot run on the extraction yet.
