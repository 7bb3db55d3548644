# Hand-drawn periphery and error register

`layout/hand_periphery.py` draws the column's precharge, sense amplifier, write driver and error register by hand, one function each with fixed coordinates and explicit wires. Run with the kit's PCell path set (`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/hand_periphery.py`), it writes `build/gds/periphery.gds` (top cell `periphery`) and `build/gds/err_register.gds`. `netlists/periphery.spice` is the periphery's schematic for LVS, the three leaf cells of `cells/` connected as in `netlists/column.spice`. Every device size is the schematic's. `layout/column.py` places both cells in the column (note Drawn column).

## Blocks

The periphery is 20.0 um wide, the column pitch, and 35.54 um tall. From the top edge, where the array will sit:

| Block | Cell | Devices | Height (um) | y (um) |
|---|---|---|---|---|
| Precharge and equalizer | `precharge` | 3 | 3.14 | 32.40 to 35.54 |
| Write driver | `write_driver` | 22 | 8.90 | 23.50 to 32.40 |
| Sense amplifier | `sense_amp` | 39 (40 drawn) | 23.00 | 0 to 23.00 |
| Error register (separate cell, on VDDM) | `err_register` | 44 | 15.25 | own origin |

| Port | Layer | Place (um) |
|---|---|---|
| BL, BLB | Metal2 | top edge, x = 1.0 and 11.0 |
| PCHB | Metal3, full width | y = 32.9 |
| WEN, LCLK | Metal3, full width | y = 29.5 and 29.0 |
| SAE | Metal3, full width | y = 5.2 |
| D, Q | Metal4 | bottom edge, x = 6.0 and 15.75 |
| VDD, VSS | Metal4 | bottom edge, x = 4.75 and 5.25 (and again at 14.75 and 15.25) |

The full-width tracks run 0.145 um past each side edge onto the next column's track, so that columns abut into the macro's buses. The error register's RD (y = 5.0) and CLK (y = 5.5) run the same way. Its FLAGT, FLAGC, DONET and DONEC inputs are labelled Metal3 track pieces in its lower row, ready for the monitors' wires, and ERR is a labelled track piece in its upper row.

Every row has a Metal1 VSS rail over a substrate tap at its bottom, the NMOS, a channel of Metal3 tracks on a 0.5 um pitch, the PMOS in a full-width NWell and a Metal1 VDD rail over a well tap at its top. Each diffusion strip is drawn from Activ, GatPoly and Cont (no PCell), with its terminals on a 0.5 um grid of Metal2 columns. Gate contacts sit on the channel side of each tier and source or drain straps to a rail leave on the other side, so a column never carries two nets of one tier. Series stacks are single strips with no contact on their inner nodes. VDD and VSS come down on two Metal4 lines each, with a via stack at every rail.

## Bitlines

The two sides of the column are copies: the BLB side is the BL side moved 10 um to the right, in the write driver and in the amplifier's core row. A bitline runs on Metal2 from the top edge to its precharge drain (1.6 um) and on Metal4 from the equalizer's jog down through the write driver, where it meets the pull-down's drain, to the input device's gate in the amplifier (19.4 um). The equalizer sits halfway between the bitlines, and each bitline reaches it on a 4.75 um Metal3 jog. The precharge block is mirrored about the equalizer (not copied), so that both jogs pass the same source straps, and its supply comes down outside both jogs.

The full-width tracks cross both bitlines. The amplifier's two output tracks (x = 3.0 to 19.5 um) cross BLB alone, which couples 0.05 fF to `outa` and 0.04 fF to `outb`, against 0.01 fF each on BL. In a row of columns each bitline has logic 1.5 um to its left in the write driver (the data latch of the column to the left for BL, the clock and enable inverters for BLB), and SAE comes down on Metal4 once in each half, 1.1 um left of either bitline.

## Sense amplifier

The amplifier has two rows. The core row, on top, holds the input device, the enable switch, the regeneration switch, the latch NMOS and PMOS, the reset device, the set or clear inverter and one 0.15 um finger of the output equalizer for each side. One side is drawn once and placed again 10 um to the right in the same orientation, so the input pair and the latch are side by side with the same wire on each side. On each side the input device, the enable switch and the latch NMOS are one strip: the input device (0.6 um wide) steps up to the 4 um switch over an uncontacted `ina` or `inb`, 0.2 um clear of the input gate's end, and the switch shares its `taila` or `tailb` contact with the latch NMOS. The regeneration switch is a strip of its own beside it.

The core's channel holds, from the NMOS up: `saed`, the tail nodes with `setq` and `clrq`, `sael`, SAE, `outa`, a free track, `outb` and SAE again. The two outputs run from x = 3.0 to 19.5 um, each between an SAE track and the free track. The output's drain stub and the other output's gate stub run the channel's full height on both sides, so the two outputs cross the same stubs and only their via positions differ. `sael` and `saed` span the full width, so they cross the same stubs on each side. In a trial drawing that was not kept, cutting these two tracks to the span of their gates raised the nominal offset on the extraction from 15.9 to 56 mV in the offset bench below.

The lower row holds the local enable, the set-side dummy, the output latch and the Q driver. The set side (the dummy and the devices that drive `holdb`) lies under the BL half's `setq` and the clear side (the devices that drive `hold`, and the Q driver) under the BLB half's `clrq`, each reached by a Metal4 line at the same place in its half. `sael` and `saed` come up on one Metal4 line each, at x = 8.5 and 9.25 um. The 4 um enable switches set the core's NMOS tier at 4 um, the tallest device of the periphery.

## Write driver

The pull-down and the NOR gate that drives it are drawn once for BL and again 10 um to the right for BLB. The pull-down's bitline drain is at the minimum contact spacing, and its gate contact is moved 1 um clear of the bitline. The clock and enable inverters sit in the BL half and the data latch in the BLB half, each ending 1.5 um left of the next bitline.

## Error register

The register is 20.0 um by 15.25 um in two rows on its own VDD (VDDM in the column). The lower row holds the DONE inverses, the DONE agreement, the error condition and the clock inverter, the upper row the master, the slave and the ERR driver. Each latch's clocked inverter and clocked feedback share one strip with their common node contacted once (`mb`, `sb`), and the three-PMOS error stack keeps `same` next to the output.

## Checks

DRC, LVS and extraction run through a configuration under `build/` (kind analog, kit ihp-sg13g2, the corners of `signoff/corners.toml`, cells `periphery` and `err_register` with layouts `build/gds/{cell}.gds` and schematics `netlists/periphery.spice` and `cells/err_register.spice`, and `precharge`, `sense_amp` and `write_driver` listed with their schematics in `cells/` and no layout of their own):

    signoff run build/periphery.toml --only drc,lvs,pex

On commit d0bb8bf:

| Cell | DRC (kit deck, density and antennas not run) | LVS (Magic and netgen) | Extracted wire |
|---|---|---|---|
| `periphery` | no violation | 64 devices and 10 ports match | 120.1 fF |
| `err_register` | no violation | 44 devices and 9 ports match | 57.0 fF |
| `sense_amp` alone | no violation | 39 devices and 6 ports match | 72.7 fF |

netgen counts devices after it merges parallel ones (the equalizer's two fingers are one device). Three peripheries side by side (a scratch cell with the middle one's ports) also pass DRC and LVS, so the columns abut. The amplifier alone is the `sense_amp` block with its supplies joined on Metal4 and its ports labelled, checked against `cells/sense_amp.spice` for the offset runs.

## Bitline capacitance

The periphery's capacitance on each bitline is measured with the method of the bitline bench: with PCHB high and every other strobe low, each bitline falls from VDD through 100 kOhm, and the time from 90 % to 50 % of VDD gives the capacitance (both bitlines fall together, so the 0.21 fF between them does not count). The deck runs through `signoff sim build/periphery.toml bitline --corner C` on commit d0bb8bf, on the extracted layout and with `--schematic`. The row of three gives the middle column's figures.

| Corner | Schematic (fF) | Extracted BL / BLB (fF) | In a row of three, BL / BLB (fF) |
|---|---|---|---|
| tt | 5.19 | 7.64 / 7.70 | 7.66 / 7.70 |
| ss_cold | 5.02 | 7.50 / 7.56 | 7.52 / 7.56 |
| ff_hot | 5.32 | 7.76 / 7.82 | 7.78 / 7.82 |
| sf_hot | 5.02 | 7.49 / 7.55 | 7.51 / 7.55 |
| fs_cold | 5.35 | 7.79 / 7.85 | 7.81 / 7.85 |

In the row the drawn wire adds 2.47 fF to BL and 2.51 fF to BLB at tt, and BLB is 0.6 % heavier than BL. The extracted netlist of the row gives each bitline's wire capacitance, coupling included:

| Coupled to | BL (fF) | BLB (fF) |
|---|---|---|
| VSS and the substrate | 1.13 | 1.04 |
| VDD | 0.87 | 0.87 |
| the other bitline | 0.21 | 0.21 |
| SAE | 0.21 | 0.20 |
| PCHB | 0.20 | 0.20 |
| D | 0.04 | 0.14 |
| all other nets | 0.51 | 0.55 |
| Total | 3.16 | 3.20 |

The row-packed column that this periphery replaced carried 21.2 and 21.4 fF of wire on its bitlines (note Slice on the extracted column). The column drawn from the hand-drawn blocks carries 6.63 fF on BL, 6.67 fF on BLB and 2.28 fF on each of MBL and MBLB (note Drawn column).

## Matched nets

Wire capacitance of the paired nets, coupling included, from the periphery's extraction on commit d0bb8bf:

| Net pair | Wire (fF) |
|---|---|
| `outa` / `outb` | 10.75 / 10.71 |
| `ina` / `inb` | 0.10 / 0.11 |
| `taila` / `tailb` | 2.65 / 2.66 |
| `setq` / `clrq` | 6.17 / 6.22 |
| `gbl` / `gblb` | 3.21 / 3.26 |

SAE couples 3.91 fF into `outa` and 3.90 fF into `outb`, `setq` 1.01 fF into `outa` and `clrq` 1.01 fF into `outb`, and the two outputs couple 2.76 fF to each other. The drawing that misread a 3x read had 8.7 and 11.0 fF on the outputs and 0.7 and 3.5 fF from SAE (note Wrong 3x read on the extraction). `sael` carries 12.3 fF and `saed` 8.0 fF.

## Sense amplifier offset

The offset bench of the block benches (`benches/blocks/sense_amp_offset.sp`) runs on the amplifier alone through a second configuration under `build/` with the same bench, and again on a copy whose read lasts 1.85 ns instead of 0.85 ns (`tran` to 5 ns). Both run at tt on commit d0bb8bf, nominal and over 30 fixed-seed mismatch samples (`--samples 30`):

| Run | Schematic | Extracted layout |
|---|---|---|
| Offset, nominal | 1.4 mV | 12.7 mV |
| Hysteresis, nominal | 0 mV | 28.8 mV |
| Offset over 30 samples, mean and sigma | -1.3 mV, 23.9 mV | 12.8 mV, 17.2 mV |
| Offset with the 1.85 ns read, nominal | -0.2 mV | 1.6 mV |
| Offset with the 1.85 ns read over 30 samples, mean and sigma | not run | 1.6 mV, 17.8 mV |

The extracted amplifier is slower. After a read of 0, with BL 100 mV above BLB and SAE rising at 3.15 ns, Q crosses half of VDD at 3.93 ns on the extraction and at 3.74 ns on the schematic, and `saed` rises at 3.69 ns against 3.53 ns. A read of 1 after a read of 0 with a small differential therefore sets Q after the bench's 0.85 ns window closes, which the bench reads as 28.8 mV of hysteresis and 12.7 mV of offset. With the longer read the layout moves the offset by 1.7 mV. The lower sigma on the extraction agrees with the amplifier's note that grounding the tails later lowers it, but it has not been isolated by a run.

## Error register wire

Wire capacitance of each net, coupling included, from the register's extraction on commit d0bb8bf, beside the same nets in the drawn column (`signoff extract signoff/column.toml column` on the same commit, extracted layout):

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

The inputs' figures in the drawn column include the monitors' wires to the register, and here only the register's own part. CLK and RD are heavier because the register has two rows: RD and CLK lie on adjacent full-width tracks (3.0 fF between them), and `clkb` runs beside CLK in the upper row (2.6 fF).

## Open items

- The extracted amplifier is 0.19 ns slower from SAE to Q than its schematic. The column's read timing and the silent-read bench have not run on this extraction.
