# Drawn column

`layout/column.py` draws the column from its netlists with the kit's KLayout PCells, and `make gds` writes `build/gds/column.gds` (no GDS is committed). The script reads `netlists/column.spice` and the leaf cells in `cells/`, so a change of size in a schematic reaches the layout with the next `make gds`; a device the script cannot draw (a multiplier, several gates, an element with no layout) stops it with an error.

## Floorplan

The column is 18.0 um wide and 625.7 um tall, 11,275 um2 (`column.area_um2`, LVS of `signoff run signoff/column.toml`). From the bottom:

| Rows | Blocks | Ports at the edge |
|---|---|---|
| 14 | write driver, sense amplifier, then two rows of every device on BL or BLB (precharge, the amplifier's input pair, the write pull-downs) | D and Q at the bottom |
| 16 | the bitcell, drawn once and placed 16 times | WL0 to WL15 at the left |
| 70 | first three rows of every device on a monitor input, then both transition detectors, both pulse detectors and the error register | ERR and VDDM at the top |

VDD and VSS run the full height. The strobes (PCHB, SAE, WEN, LCLK, ARM, CLR, RD, ECLK) and the word lines each have one Metal3 track over the full width, in the first row that uses them, so that columns abut into the macro's buses. The periphery rows are packed to 18 um, which sets the pitch.

## Bitcell

The bitcell is drawn by hand from the kit's PCells, 7.1 um of diffusion on a 4.5 um pitch. The two halves mirror each other: the access device at the bottom, the pull-down above it and the pull-up in an NWell that both halves share. Q and QB are Metal1 strips over the inner contacts, each inverter's gates are joined by poly, and the two cross wires are short Metal2 pieces at different heights. BL and BLB are Metal2 lines over the access devices' outer contacts, unbroken through the array, and meet their Metal4 slots in the gap under it. The word line, VSS and VDD are Metal3 rails over the full width, and every cell has its own substrate and well taps.

## Rows

Every device with a terminal on BL, BLB or a monitor input is pulled into rows of its own next to the array. The rest of each section of a cell's netlist (the devices under one capitals comment) goes into a row in netlist order, packed with the sections that follow it while the row stays within the pitch. Inside a row the devices are grouped by kind and well: the PMOS of one body net share an NWell with a drawn well tap, the NMOS share a `ptap1`, and the kit's standard cells of the error register sit on their own rails. Devices keep their netlist order inside a group, so the matched pairs (the amplifier's input pair and latch, the two paths of each detector, each replica stack beside the copy it tracks) are side by side in the same orientation.

Every transistor is one PCell with one gate. Its gate poly runs up past the diffusion and across to a contact half a micron beyond the drain, so source, drain and gate reach the channel on three Metal2 stubs at least 0.5 um apart. The well tap is drawn by the script and not with `ntap1`, whose buried layer notches the one that the DRC deck generates under a wide well.

## Wiring

Above each row lies a channel of Metal3 tracks, one a net, packed by their extents. Metal2 stubs rise from every terminal to its net's track. The bitlines and monitor inputs take the lowest track of their rows. A net that joins rows, or leaves at an edge, has a Metal4 slot on a 0.5 um grid over the rows it spans; the slots are given out bottom-up, after BL and BLB, which sit under the cells' bitlines with the slots beside them kept empty. The MIM capacitors of the replicas lie over their rows on Metal5 and TopMetal1 and come down to their tracks on short Metal4 pieces at free slot positions. The placement and the tracks are fixed by the script for this column; no router is used.

## Checks

`signoff run signoff/column.toml` checks the whole column in the kit's KLayout DRC deck (no violation, density and antenna rules not run), matches it in Magic and netgen against `netlists/column.spice` (566 devices and 34 ports), extracts its capacitance and runs the bitline bench at the five corners. The planted fault `tests/faults/bitlines_crossed.patch` crosses BL and BLB at the sense amplifier's boundary and must fail LVS.

The drawn bitlines carry 39 to 43 fF against the 23 fF that the monitor was sized for (note Drawn column heavier than its schematic), so the slice still simulates the column's schematic with estimated wire loads, and no row of `signoff/gourd.toml` is judged on the extraction yet.

![Drawn column](plots/column_layout.png)

The picture is `build/gds/column.gds` of this commit, drawn by `layout/plot.py` (`klayout -zz -r layout/plot.py`): the write driver and amplifier at the bottom, the bitline row and the array above them, and the monitors on top.
