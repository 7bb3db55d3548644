# Drawn column

`layout/column.py` draws the column from its netlists with the kit's KLayout PCells, and `make gds` writes `build/gds/column.gds` (no GDS is committed). The script reads `netlists/column.spice` and the leaf cells in `cells/`, so a change of size in a schematic reaches the layout with the next `make gds`; a device the script cannot draw (a multiplier, several gates, an element with no layout) stops it with an error.

## Floorplan

The column is 21.2 um wide and 397.7 um tall, 8,431 um2 (`column.area_um2`, LVS of `signoff run signoff/column.toml` in the CI run on commit de0de63) with the monitor's doubled copies, DONE gates and held-on skew. It was 18.0 by 356.2 um before those changes. From the bottom:

| Rows | Blocks | Ports at the edge |
|---|---|---|
| 7 | write driver, sense amplifier, then one row of every device on BL or BLB (precharge, the amplifier's input pair, the write pull-downs) | D and Q at the bottom |
| 16 | the bitcell, drawn once and placed 16 times | WL0 to WL15 at the left |
| 35 | two rows of every device on a monitor input, then both transition detectors, both pulse detectors and the error register | ERR and VDDM at the top |

VDD and VSS run the full height. The strobes (PCHB, SAE, WEN, LCLK, ARM, CLR, RD, ECLK) and the word lines each have one Metal3 track over the full width, in the first row that uses them, so that columns abut into the macro's buses. The widest row sets the 21.2 um pitch.

## Bitcell

The bitcell is drawn by hand from the kit's PCells, 7.1 um of diffusion on a 4.5 um pitch. The two halves mirror each other: the access device at the bottom, the pull-down above it and the pull-up in an NWell that both halves share. Q and QB are Metal1 strips over the inner contacts, each inverter's gates are joined by poly, and the two cross wires are short Metal2 pieces at different heights. BL and BLB are Metal2 lines over the access devices' outer contacts, unbroken through the array, and meet their Metal4 slots in the gap under it. The word line, VSS and VDD are Metal3 rails over the full width, and every cell has its own substrate and well taps.

## Rows

Every device with a terminal on BL, BLB or a monitor input is pulled into rows of its own next to the array. The rest of a cell's netlist is packed into rows in netlist order: a section (the devices under one capitals comment) that fits in the rest of a row joins it, a short one (up to four devices) that does not starts the next row, and a longer one fills the row device by device. A row holds at most one MIM capacitor.

Each row has two tiers. The NMOS and the error register's standard cells sit in the lower tier on a Metal1 VSS rail, and the PMOS of one well sit in the upper tier under a Metal1 rail of their well's supply. Devices keep their netlist order in each tier, so the matched pairs (the amplifier's input pair and latch, the two paths of each detector, each replica stack beside the copy it tracks) are side by side in the same orientation. A PMOS is placed over the latest NMOS that shares its gate or drain net, so both halves of an inverter share their gate and drain columns.

Every transistor is one PCell with one gate. Its gate poly runs down past the diffusion and back to a contact 0.42 um before the source, so a device takes 1.35 um and its gate, source and drain columns are 0.42 um apart. A source, drain or gate on its tier's supply goes straight to the rail on Metal1, and so do the taps (a `ptap1` under the NMOS, a well tap drawn by the script in the PMOS well, at least every 12 um). The well tap is not the kit's `ntap1`, whose buried layer notches the one that the DRC deck generates under a wide well.

## Wiring

Between the tiers lies a channel of Metal3 tracks, one a net, packed by their extents on a 0.5 um pitch. Every other terminal has a Metal2 stub from its contact to its net's track, the NMOS stubs from below and the PMOS stubs from above. Where an NMOS and a PMOS stub share a column they are one stub if they are one net, and otherwise the PMOS net's track lies above both the NMOS net's track and its contact, so the two stubs never meet; the upper tier is placed just over the top track. The bitlines and monitor inputs take the lowest tracks they can. A net that joins rows, or leaves at an edge, has a Metal4 slot on a 1 um grid over the rows it spans, because the slots run side by side over many rows; the slots are given out bottom-up, after BL and BLB, which sit under the cells' bitlines with the slots beside them kept empty. The rails reach their slots through a via stack at the slot. The MIM capacitors of the replicas lie over their rows on Metal5 and TopMetal1 and come down to their tracks on short Metal4 pieces, which may sit halfway between two slots. The placement and the tracks are computed by the script from the netlist, which makes it a row packer and a track router, not a drawing by hand, and it is to be replaced by a hand drawing (design review R35).

## Checks

`signoff run signoff/column.toml` checks the whole column in the kit's KLayout DRC deck (no violation, density and antenna rules not run), matches it in Magic and netgen against `netlists/column.spice` (532 devices and 34 ports), extracts its capacitance and runs the bitline bench at the five corners. The planted fault `tests/faults/bitlines_crossed.patch` crosses BL and BLB at the sense amplifier's boundary and must fail LVS.

The drawn bitlines carry 34.0 to 36.0 fF over the five corners (CI run on commit de0de63) against the 23 fF that the monitor was sized for (note Drawn column heavier than its schematic), and the monitor's toggling nets 1,212 fF a column against the 55 fF budget (`make wire-report`). The slice runs on this extraction only in the targets of the note Slice on the extracted column, and no row of `signoff/gourd.toml` is judged on the extraction yet.

![Drawn column](plots/column_layout.png)

The picture is `build/gds/column.gds` of this commit, drawn by `layout/plot.py` (`klayout -zz -r layout/plot.py`): the write driver and amplifier at the bottom, the bitline row and the array above them, and the monitors on top.
