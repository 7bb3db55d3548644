# Hand-drawn bitcell and array

`layout/hand_array.py` draws the 6T cell of `cells/bitcell.spice` and the 16-row array of it by hand, with fixed coordinates and explicit wires and no PCell. The cell is 1.5 um tall along the bitline, a third of the 4.5 um cell of the drawn column, so the array's own share of each bitline drops from 16.1 fF to 10.7 fF at tt. The array is written as `build/gds/array.gds` (top cell `array`) by

    klayout -zz -r layout/hand_array.py -rd output=build/gds/array.gds

and its schematic for LVS is `netlists/array.spice`, 16 `bitcell` instances on one bitline pair.

## Bitcell

The cell keeps the schematic's sizes (access 0.6/1.5 um, pull-down 0.65/0.13 um, pull-up 0.15/0.5 um, all sg13_lv). Its two halves mirror each other about the vertical centre line, with BL on the left and BLB on the right.

- Each access device and its pull-down share one horizontal NMOS strip: the bitline contact, the 1.5 um access gate, the Q contact, the pull-down gate and the VSS contact, in that order. The long access channel lies across the bitline, so it sets the cell's width and not its height.
- The strip is 0.6 um wide under the access gate and 0.65 um under the pull-down. The step sits 0.25 um before the pull-down gate, because the kit's deck wants 0.23 um of diffusion past a gate (Act.c) across the whole gate width.
- The bitline and VSS contacts sit on the cell's bottom edge, on a 0.3 um diffusion square that is joined to the strip by a 0.16 um neck. The row mirrored below shares both squares, so a bitline contact serves two rows. Each access drain is 0.202 um2 in the extraction, against 0.204 um2 that the model assumes for the schematic.
- The two PMOS stand in a shared NWell in the middle as vertical strips, with their sources on the cell's top edge, where the row mirrored above shares them. Each inverter's gate is one poly shape from the pull-down to the pull-up.
- Q and QB are Metal1 lines from the NMOS drain to the PMOS drain. The cross-coupling cannot be mirrored, because the two cross wires would meet in the middle. The right gate (Q) therefore runs a poly tail under the left PMOS to a contact beside the Q line, while QB rises on Metal1 and crosses the middle above the tail to the left gate. The extraction gives Q 0.95 fF and QB 0.78 fF of wire.
- BL and BLB are Metal2 lines 0.2 um wide that run straight through the cell. The word line, VSS and VDD are Metal3 rails over the full width. VSS lies on the bottom edge and VDD on the top edge, each shared with the mirrored neighbour.

## Array

Rows 0 and 1, 2 and 3, and so on up to 14 and 15 are mirrored pairs that share their bitline and VSS contacts, so each bitline has 8 contacts. Row 0 has VDD at its bottom. Tap rows sit below row 0, between rows 7 and 8, and above row 15, each on the VDD edges of its two neighbours. A tap row holds a well tap between the two PMOS columns and a substrate tap on either side, on its own VSS rail. The VDD and VSS rails of every row meet three Metal4 straps over the full height (VSS at x = 2.2 and 6.3 um, VDD at 4.25 um).

| Item | Value |
|---|---|
| Bitcell | 8.50 x 1.50 um, 12.75 um2 |
| Row pitch | 1.50 um |
| Tap row | 8.50 x 1.05 um |
| Tap spacing | every 8 rows, and at both ends, so no cell is more than 4 rows from a tap |
| Array | 8.50 x 27.15 um, 230.8 um2 |
| Bitline length | 27.15 um, on Metal2 |

| Port | Layer | Place |
|---|---|---|
| BL, BLB | Metal2 (pin 10/2) | bottom edge at x = 0.35 and 8.15 um, lines through to the top edge |
| WL0 to WL15 | Metal3 (pin 30/2) | left edge, row k at its word-line rail |
| VDD | Metal4 (pin 50/2) | bottom edge, x = 4.25 um |
| VSS | Metal4 (pin 50/2) | bottom edge, x = 2.2 um (the strap at 6.3 um is the same net) |

The cell is larger than the 10 um2 we aimed at. Its width adds up from the 1.5 um access gate, the NMOS strip's contacts, the 0.62 um between the NMOS diffusion and the PMOS, and the cross-coupling in the middle. The width does not load the bitline, and the column pitch leaves room for it.

## DRC and LVS

The checks run through signoff with a configuration that is not committed, of kind analog, which lists `array` with `build/gds/array.gds` and `netlists/array.spice`, the `bitcell` with its schematic `cells/bitcell.spice` and no layout, the corners of the column, and the bench below:

    include = "signoff/corners.toml"
    kind = "analog"
    kit = "ihp-sg13g2"
    [library]
    cells = ["array"]
    layout = "build/gds/{cell}.gds"
    schematic = "netlists/{cell}.spice"
    [[cell]]
    name = "bitcell"
    layout = ""
    schematic = "cells/bitcell.spice"
    [[bench]]
    name = "array_bitline"
    deck = "benches/array_bitline.sp"

With this saved as `build/array.toml`, `signoff run build/array.toml --only drawn` passes its three checks on the drawing of commit 00d7035 (the verdict is PARTIAL, because `--only` leaves the other groups out):

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout deck (density and antenna rules not run by signoff) |
| lvs | Magic and netgen match the 96 devices and 20 ports uniquely, sizes included |
| pex | the extracted netlist, `signoff extract build/array.toml array` |

The kit's full rule set also passes on its own (`run_drc.py --path=build/gds/array.gds --topcell=array --no_density`, 292 rules, no violation), and so do its antenna rules (`--antenna_only`).

## Bitline capacitance

We measured each bitline of the array alone in two ways, both on the extraction of commit 00d7035:

- the sum of every extracted capacitor on the net, coupling included, read by `tclsh tcl/net_capacitance.tcl build/extracted/array.spice array BL BLB`;
- the bench `benches/array_bitline.sp`, which discharges both bitlines through 20 kOhm with every word line low and reads the capacitance from the 90% to 50% fall, as the column's bitline bench does (`signoff sim build/array.toml array_bitline --corner tt`, and with `--schematic` for the devices alone).

The same two figures were taken on the 16 cells of the present column, cut out of `build/gds/column.gds` of commit 7e33f18 with a Metal4 strap on each supply and the ports labelled, which passes DRC and LVS against the same schematic.

| Figure (tt) | Present column, 4.5 um cell | Hand-drawn array, 1.5 um cell |
|---|---|---|
| Wire on BL / BLB, sum of extracted capacitors | 8.97 / 8.80 fF | 3.27 / 3.26 fF |
| of which to VSS | 4.73 fF | 1.93 fF |
| of which to the word lines | 1.52 fF | 0.91 fF |
| of which to VDD | 1.76 fF | 0.26 fF |
| BL / BLB of the array alone, bench on the extraction | 16.06 / 15.90 fF | 10.72 / 10.72 fF |
| BL of the array alone, bench on the schematic | 8.50 fF | 8.50 fF |

On the extraction the bench gives 10.49 to 11.00 fF over the five corners (ff_hot lowest, sf_hot highest), against 8.27 to 8.77 fF on the schematic. The bench adds less than the capacitor sum to the schematic's figure, on both drawings. The BL to BLB coupling does not count when both lines fall together, and the extracted access drains load the bitline less than the model's default drain. The bench on the hand-drawn array's extraction with every capacitor line removed (a scratch copy of the netlist, run in ngspice at tt) gives 7.53 fF, 0.97 fF under the schematic.

The note Drawn column heavier than its schematic puts the present bitline at about 26 fF before the periphery's wire, as the column schematic's 17.0 fF of junctions and gates (cells, periphery and both monitor inputs) plus the array's 8.9 fF of wire. By the same sum, the hand-drawn array gives 17.0 + 3.3 = 20.3 fF, which leaves 2.7 fF under the 23 fF that the monitor's replicas were sized for, and 4.7 fF under the 25 fF of `bitline_capacitance`, for the periphery's and the monitor's own wire.

## Open points

- The bitline row of the column (precharge, sense-amplifier inputs, write pull-downs) and the monitor inputs add their own drains and wire to the 20.3 fF. The `bitline_capacitance` row is judged on the whole drawn column (note Drawn column).
- The cell's storage nodes are not balanced (Q 0.95 fF, QB 0.78 fF of wire), because of the cross-coupling above. No read or write margin has been simulated on the extraction.
