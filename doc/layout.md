# Drawn column

The column is assembled in `layout/column.py` from the three hand-drawn blocks: the array of `layout/hand_array.py`, the periphery and the error register of `layout/hand_periphery.py`, and the monitor of `layout/hand_monitor.py`. `column()` places them at fixed coordinates along the bitlines and draws the wires between them. `make gds` writes `build/gds/column.gds` with top cell `column` (no GDS is committed), and the script's last line gives the size.

## Floorplan

The blocks are stacked from the bottom edge, where D and Q leave the periphery:

| Block | Drawn by | Height (um) | y (um) |
|---|---|---|---|
| Periphery: sense amplifier, write driver, precharge | `periphery()` | 35.54 | 0 to 35.54 |
| Array: 16 rows and 3 tap rows, x = 1.75 to 10.25 um | `array()` | 27.15 | 35.54 to 62.69 |
| Monitor on MBL, and its mirror image about x = 10 um on MBLB | `monitor()` | 69.79 | 62.69 to 132.48 |
| VDDM and VSS rails | `column()` | 1.41 | 132.48 to 133.89 |
| Error register | `err_register()` | 15.25 | 133.89 to 149.14 |

The column is 20.0 um wide and 149.14 um tall on its pitch. `column.area_um2` reports 3,031.9 um2, the bounding box of 20.29 x 149.43 um, because the buses and the supply straps run 0.145 um past the edges onto the neighbouring column's. The row-packed drawing that this one replaces was 21.2 x 397.7 um (8,431 um2).

The monitors sit directly on the array, so their MBL and MBLB stubs are 0.6 um long below the first monitor row. The error register sits above the monitors at the full column width.

## Bitlines

The array is centred on the periphery's bitlines (x = 1.0 and 11.0 um), so its own bitlines at x = 2.1 and 9.9 um each step 1.1 um outward on a Metal2 piece at the boundary, BL to the left and BLB to the right. The two steps are mirror images. Inside the blocks the bitlines run as the block notes describe: Metal2 through the array, and Metal2 then Metal4 down to the amplifier's inputs in the periphery. BL and BLB are labelled at the array's top edge, next to the MBL and MBLB stubs that the level above joins to them.

## Strobes and word lines

Every strobe and word line crosses the full width on one track, from x = -0.145 to 20.145 um, so that columns abut into the macro's buses:

| Signal | Layer | y (um) | Track drawn in |
|---|---|---|---|
| SAE | Metal3 | 5.2 | periphery |
| LCLK, WEN | Metal3 | 29.0, 29.5 | periphery |
| PCHB | Metal3 | 32.9 | periphery |
| WL0 to WL15 | Metal3 | 37.0 to 61.23 | array rails, extended by the column |
| ARM | Metal4 | 75.44 | column |
| CLR | Metal5 | 84.11 | column |
| RD, ECLK | Metal3 | 138.89, 139.39 | error register |

The monitor's ARM and CLR stop inside the monitor, so the column takes each one up a via stack beside the monitor's VSS line (x = 0.95 and 1.25 um, and mirrored on the MBLB side) to its own full-width track. CLR is on Metal5 because the DONE risers pass its height on Metal4.

FLAG and DONE of each monitor rise on Metal4 from the monitor's output to its top rows, cross over on Metal5 at y = 123.3 to 125.7 um, and rise again on Metal4 into the error register's input tracks. The MBL monitor feeds FLAGT and DONET, and the mirrored MBLB monitor feeds FLAGC and DONEC.

## Supplies

No supply runs as one strap over the full height. Each one joins the blocks that use it:

- VDD and VSS come in at the bottom edge on the periphery's Metal4 straps (x = 4.75 and 5.25 um, again at 14.75 and 15.25 um). The left pair continues up to the array's first VDD and VSS rails, and the array carries both on its own Metal4 straps (VSS at x = 3.95 and 8.05 um, VDD at 6.0 um). VDD is not used above the array.
- The array's top VSS rail is widened across the column to the monitors' Metal3 VSS lines at x = 0.3 and 19.7 um, which run the monitors' full height.
- VDDM runs on the monitors' Metal3 lines at x = 9.7 and 10.3 um. Above the monitors, one Metal3 rail for VDDM and one for VSS reach the error register's Metal4 straps (VDDM at x = 4.75 and 14.75 um, VSS at 5.25 and 15.25 um), which run its full height.

## Ports

| Port | Layer | Place (um) |
|---|---|---|
| BL, BLB | Metal2 | array top, x = 2.1 and 9.9, y = 62.29 to 62.69 |
| MBL, MBLB | Metal3 | stub ends, x = 5.7 and 14.3, y = 62.69 |
| WL0 to WL15, PCHB, SAE, WEN, LCLK, RD, ECLK | Metal3 | left edge, on their tracks |
| ARM | Metal4 | left edge, on its track |
| CLR | Metal5 | left edge, on its track |
| ERR | Metal3 | error register's upper row, x = 14.8, y = 145.44 |
| D, Q | Metal4 | bottom edge, x = 6.0 and 15.75 |
| VDD, VSS | Metal4 | bottom edge, x = 4.75 and 5.25 |
| VDDM | Metal4 | top edge, x = 4.75 |

## Checks

The results below are from `make gds` and `signoff run signoff/column.toml` on commit d47979d (extracted layout where a figure needs it):

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout deck (density and antenna rules not run) |
| lvs | Magic and netgen match 532 devices and 34 ports |
| pex | 565.9 fF of wiring capacitance, no resistors |
| spec | `bitline_capacitance` met, 23.69 to 24.72 fF against at most 25 fF |
| faults | `bitlines_crossed` caught by LVS |
| lock, lef, rebuilt, goals | not applicable |

The verdict is SIGNOFF FAIL. The only item that fails is the pending entry for `bitline_capacitance`, which signoff flags because the row no longer fails.

The planted fault `tests/faults/bitlines_crossed.patch` crosses the bitlines where the array meets the periphery: the array's BL goes to the periphery's BLB on Metal2, and the array's BLB to the periphery's BL on Metal3 over it. The crossed drawing is clean in DRC and fails LVS in the write driver.

## Bitline capacitance

The bitline bench (`benches/bitline.sp`) joins MBL and MBLB to the bitlines, holds every word line low and reads the capacitance from the 90% to 50% fall through 20 kOhm. On the extraction of commit d47979d:

| Corner | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| Bitline capacitance (fF) | 24.26 | 23.69 | 24.72 | 24.36 | 24.31 |

The row is met with 0.28 fF to spare at ff_hot. The extraction gives BL 6.63 fF and BLB 6.67 fF of wire in all, coupling included, and MBL and MBLB 2.28 fF each. The bitline is still above the 23 fF on which the monitor's replicas were sized. Because the trip ratio scales as 1/C_BL, it should be about 5% lower on this drawing than on the schematic with its wire estimate, which no bench has yet checked on the extraction.

## Monitor wire

The monitor's own wire is far over its budgets. The monitor note (Hand-drawn monitor, section Wire) puts 48 of each monitor's 80 nets over their budgets, among them all six threshold-setting outputs. On the column, `signoff extract signoff/column.toml column` and `tclsh tcl/wire_report.tcl build/extracted/column.spice` on commit d47979d give:

| Figure | Value |
|---|---|
| Toggling monitor wire a column | 450.50 fF, against the 55 fF budget |
| of which on held nets | 19.57 fF |
| Monitor and strobe nets counted | 182 |
| Budget scale | 0.0822 |

| Net | Total (fF) | Budget (fF) |
|---|---|---|
| CLR | 22.47 | 8, with ARM and ECLK |
| ECLK | 11.40 | 8, with ARM and CLR |
| ARM | 4.41 | 8, with CLR and ECLK |
| done_t / done_c | 13.29 / 13.06 | 2 |
| flag_t / flag_c | 8.29 / 7.71 | 1.2 |
| xpulse_t_clrb / xpulse_c_clrb | 12.85 / 12.83 | 1.2 |
| xpulse_t_repr / xpulse_c_repr | 8.64 / 8.61 | 1.2 |
| xpulse_t_run / xpulse_c_run | 8.37 / 8.37 | 1.2 |

The strobes carry 38.3 fF a column against 8 fF. FLAG and DONE are heavy because the monitors' outputs sit in their rows 2 and 8 and the error register is above the top row, so each net runs up to 60 um on Metal4. The drawing it replaces carried 1,212 fF of toggling monitor wire a column.

## Open points

- The monitor's wire misses its budgets, as above. No read, slice or monitor bench has run on this extraction.
- No supply strap runs the full height. VSS is continuous through all four blocks, VDD stops at the array and VDDM starts at the monitors.
- The bitline row is met with a margin of 0.28 fF, which any added wire on BL, BLB, MBL or MBLB uses up.

![Drawn column](plots/column_layout.png)

The picture is `build/gds/column.gds` of commit d47979d, drawn by `layout/plot.py`: the periphery at the bottom, the array above it, the two monitors side by side and the error register at the top.
