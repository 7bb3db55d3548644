# Hand-drawn periphery and error register

`layout/hand_periphery.py` draws the column's precharge, sense amplifier, write driver and error register by hand, one function each with fixed coordinates and explicit wires. Run with the kit's PCell path set (`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/hand_periphery.py`), it writes `build/gds/periphery.gds` (top cell `periphery`) and `build/gds/err_register.gds`. `netlists/periphery.spice` is the periphery's schematic for LVS, the three leaf cells of `cells/` connected as in `netlists/column.spice`. Every device size is the schematic's. The layout is not yet part of `layout/column.py`.

## Blocks

The periphery is 20.0 um wide, the column pitch, and 36.54 um tall. From the top edge, where the array will sit:

| Block | Cell | Devices | Height (um) | y (um) |
|---|---|---|---|---|
| Precharge and equalizer | `precharge` | 3 | 3.14 | 33.40 to 36.54 |
| Write driver | `write_driver` | 22 | 8.90 | 24.50 to 33.40 |
| Sense amplifier | `sense_amp` | 39 | 24.00 | 0 to 24.00 |
| Error register (separate cell, on VDDM) | `err_register` | 44 | 15.25 | own origin |

| Port | Layer | Place (um) |
|---|---|---|
| BL, BLB | Metal2 | top edge, x = 1.0 and 11.0 |
| PCHB | Metal3, full width | y = 33.9 |
| WEN, LCLK | Metal3, full width | y = 30.5 and 30.0 |
| SAE | Metal3, full width | y = 6.2 |
| D, Q | Metal4 | bottom edge, x = 6.0 and 15.75 |
| VDD, VSS | Metal4 | bottom edge, x = 4.75 and 5.25 (and again at 14.75 and 15.25) |

The full-width tracks run 0.145 um past each side edge onto the next column's track, so that columns abut into the macro's buses. The error register's RD (y = 5.0) and CLK (y = 5.5) run the same way, and its FLAGT, FLAGC, DONET and DONEC inputs are labelled Metal3 track pieces in its lower row, ready for the monitors' wires. ERR is a labelled track piece in its upper row.

Every row has a Metal1 VSS rail over a substrate tap at its bottom, the NMOS, a channel of Metal3 tracks on a 0.5 um pitch, the PMOS in a full-width NWell and a Metal1 VDD rail over a well tap at its top. Each diffusion strip is drawn from Activ, GatPoly and Cont (no PCell), with its terminals on a 0.5 um grid of Metal2 columns. Gate contacts sit on the channel side of each tier and source or drain straps to a rail leave on the other side, so a column never carries two nets of one tier. Series stacks are single strips with no contact on their inner nodes. VDD and VSS come down on two Metal4 lines each (x = 4.75 and 14.75 um, 5.25 and 15.25 um) with a via stack at every rail.

## Bitlines

The two sides of the column are copies: the BLB side is the BL side moved 10 um to the right, in the write driver and in the amplifier's core row. A bitline runs on Metal2 from the top edge to its precharge drain (1.6 um) and on Metal4 from the equalizer's jog down through the write driver, where it meets the pull-down's drain, to the input device's gate in the amplifier (19.4 um). The equalizer sits halfway between the bitlines, and each bitline reaches it on a 4.75 um Metal3 jog. The precharge block is mirrored about the equalizer (not copied), so that both jogs pass the same source straps, and its supply comes down outside both jogs. The full-width tracks cross both bitlines. The amplifier's two output tracks (x = 3.0 to 17.0 um) cross BLB alone, which couples 0.05 fF to `outa` and 0.04 fF to `outb`, against 0.01 fF each on BL.

Around a bitline the neighbours are alike in a row of columns: each bitline has logic 1.5 um to its left in the write driver (the data latch of the column to the left for BL, the clock and enable inverters for BLB), and the amplifier's SAE, sael and saed come down on Metal4 once in each half, 1.25 to 2.25 um left of either bitline.

## Sense amplifier

The amplifier has two rows. The core row, on top, holds the input device, the enable switch, the regeneration switch, the latch NMOS and PMOS, the reset device and the set or clear inverter of one side, drawn once and placed again 10 um to the right in the same orientation, so the input pair and the latch are side by side with the same wire on each side. On each side the input device, the enable switch and the latch NMOS are one strip: the input device (0.6 um wide) steps up to the 4 um switch over an uncontacted `ina` or `inb`, 0.2 um clear of the input gate's end, and the switch shares its `taila` or `tailb` contact with the latch NMOS. The regeneration switch is a strip of its own beside it.

The cross-coupled outputs run on two Metal3 tracks from x = 3.0 to 17.0 um, one free track apart, each between an SAE track and the free track. The output's drain stub and the other output's gate stub run the channel's full height on both sides, so the two outputs cross the same tracks and only their via positions differ. The output equalizer (0.3 um) sits between the two halves with equal stubs to both tracks. The local enable, the output latch, the Q driver and the set-side dummy are in the lower row. `setq` and `clrq` come down on Metal4 at the same place in each half. The 4 um enable switches set the core's NMOS tier at 4 um, the tallest device of the periphery.

## Write driver

The pull-down and the NOR gate that drives it are drawn once for BL and again 10 um to the right for BLB. The pull-down's bitline drain is at the minimum contact spacing, and its gate contact is moved 1 um clear of the bitline. The clock and enable inverters sit in the BL half and the data latch in the BLB half, each ending 1.5 um left of the next bitline.

## Error register

The register is 20.0 um by 15.25 um in two rows on its own VDD (VDDM in the column). The lower row holds the DONE inverses, the DONE agreement, the error condition and the clock inverter, the upper row the master, the slave and the ERR driver. Each latch's clocked inverter and clocked feedback share one strip with their common node contacted once (`mb`, `sb`), and the three-PMOS error stack keeps `same` next to the output.

## Checks

DRC, LVS and extraction run through a configuration under `build/` (kind analog, kit ihp-sg13g2, the corners of `signoff/corners.toml`, cells `periphery` and `err_register` with layouts `build/gds/{cell}.gds` and schematics `netlists/periphery.spice` and `cells/err_register.spice`, and `precharge`, `sense_amp` and `write_driver` listed with their schematics in `cells/` and no layout of their own):

    signoff run build/periphery.toml --only drc,lvs,pex

On commit 78f38ba:

| Cell | DRC (kit deck, density and antennas not run) | LVS (Magic and netgen) | Extracted wire |
|---|---|---|---|
| `periphery` | no violation | 64 devices and 10 ports match | 132.4 fF |
| `err_register` | no violation | 44 devices and 9 ports match | 57.0 fF |

netgen counts the periphery's devices after it merges parallel ones. Three peripheries side by side (a scratch cell with the middle one's ports) also pass DRC and LVS, so the columns abut.

## Bitline capacitance

The periphery's capacitance on each bitline is measured with the method of the bitline bench: with PCHB high and every other strobe low, each bitline falls from VDD through 100 kOhm, and the time from 90 % to 50 % of VDD gives the capacitance (both bitlines fall together, so the 0.21 fF between them does not count). The deck runs through `signoff sim build/periphery.toml bitline --corner C` on commit 78f38ba, on the extracted layout and with `--schematic`. The row of three gives the middle column's figures.

| Corner | Schematic (fF) | Extracted BL (fF) | Extracted BLB (fF) | In a row of three, BL / BLB (fF) |
|---|---|---|---|---|
| tt | 5.19 | 7.59 | 7.64 | 7.59 / 7.64 |
| ss_cold | 5.02 | 7.45 | 7.50 | 7.44 / 7.50 |
| ff_hot | 5.32 | 7.70 | 7.75 | 7.70 / 7.75 |
| sf_hot | 5.02 | 7.44 | 7.48 | 7.43 / 7.48 |
| fs_cold | 5.35 | 7.74 | 7.79 | 7.73 / 7.79 |

The drawn wire adds 2.40 fF to BL and 2.45 fF to BLB at tt, and BLB is 0.6 % heavier than BL. In the extracted netlist of the row BL carries 3.08 fF of wire capacitance and BLB 3.13 fF, coupling included:

| Coupled to | BL (fF) | BLB (fF) |
|---|---|---|
| VSS and the substrate | 1.14 | 1.04 |
| VDD | 0.87 | 0.87 |
| the other bitline | 0.21 | 0.21 |
| PCHB | 0.20 | 0.19 |
| SAE | 0.18 | 0.18 |
| D | 0.04 | 0.14 |
| all other nets | 0.44 | 0.50 |
| Total | 3.08 | 3.13 |

The drawn column's bitlines carry 21.2 and 21.4 fF of wire in all (note Drawn column).

## Matched nets

Wire capacitance of the amplifier's and write driver's paired nets, coupling included, from the extraction of commit 78f38ba:

| Net pair | Wire (fF) |
|---|---|
| `outa` / `outb` | 9.48 / 9.36 |
| `ina` / `inb` | 0.10 / 0.11 |
| `taila` / `tailb` | 2.13 / 2.13 |
| `setq` / `clrq` | 8.30 / 8.16 |
| `gbl` / `gblb` | 3.21 / 3.26 |

SAE couples 3.15 fF into `outa` and 3.13 fF into `outb`, and the two outputs couple 2.53 fF to each other. The drawing that misread a 3x read had 8.7 and 11.0 fF on the outputs and 0.7 and 3.5 fF from SAE (note Wrong 3x read on the extraction). Of the 0.12 fF left between the outputs, `outa` couples 1.01 fF to `setq` and `outb` 0.79 fF to `clrq`. The output equalizer's `outa` stub lies 1 um right of the `setq` column, and the `clrq` column has no such neighbour.

## Error register wire

Wire capacitance of each net, coupling included, from the register's extraction on commit 78f38ba, beside the same nets in the drawn column (`signoff extract signoff/column.toml column` on the same commit, extracted layout):

| Net | Hand-drawn (fF) | Drawn column (fF) |
|---|---|---|
| CLK (ECLK) | 11.40 | 8.38 |
| RD | 6.17 | 4.54 |
| ERR | 1.21 | 1.17 |
| FLAGT / FLAGC | 2.16 / 2.39 | 22.95 / 15.65 |
| DONET / DONEC | 4.28 / 4.55 | 20.02 / 10.97 |
| `donetb` / `donecb` | 4.18 / 3.76 | 5.21 / 4.09 |
| `same` | 6.39 | 10.46 |
| `sp1` | 3.37 | 3.56 |
| `en1` | 1.21 | 2.92 |
| `errb` | 6.75 | 7.25 |
| `clkb` | 8.05 | 9.84 |
| `m` / `mb` | 4.79 / 3.45 | 6.77 / 5.32 |
| `s` / `sb` | 4.24 / 3.55 | 5.81 / 5.17 |
| Stack inner nodes (12) | 0.00 to 0.02 each | 1.27 to 2.13 each |

The inputs' figures in the drawn column include the monitors' wires to the register, and here only the register's own part. CLK and RD are heavier because the register has two full-width rows: RD and CLK lie on adjacent full-width tracks (3.0 fF between them), and `clkb` runs beside CLK in the upper row (2.6 fF).

## Open items

- The periphery and the register are not placed in `layout/column.py`. The array's bitlines must meet BL and BLB at x = 1.0 and 11.0 um, 10 um apart, which the copied sides need.
- The amplifier's offset bench and the silent-read bench have not run on this extraction.
- The register's inputs stop at track pieces until the monitors are drawn beside it.
