# Column periphery

The column periphery is three leaf blocks on BL and BLB: the precharge, the sense amplifier and the write driver. All three are sg13_lv transistors. Every figure below comes from the schematic.

## Precharge

| Port | Function |
|---|---|
| BL, BLB | bitlines |
| PCHB | precharge and equalize while low |
| VDD | supply |

Two PMOS precharge devices of 0.45/0.13 um and one PMOS equalizer of 0.3/0.13 um. We kept the devices narrow to hold their drain capacitance on the bitline down, and they still restore a bitline from 0 V to 0.98 VDD in at most 0.67 ns after PCHB falls. The equalizer pulls the high bitline down briefly at the start of the low phase. This is harmless because ARM is low then.

When PCHB rises, the channel charge and overlap of the precharge devices lift both bitlines 25 to 30 mV above VDD before the wordline rises. The differential figures below include this step.

## Sense amplifier

| Port | Function |
|---|---|
| BL, BLB | bitlines, gates only |
| SAE | fires on the rising edge, resets while low |
| Q | read data, 1 when BLB falls and BL stays high |
| VDD, VSS | supply |

The input pair (0.6/0.5 um) has its sources on VSS and drives the latch through two enable switches (4/0.13 um). While SAE is low the latch outputs are reset to VDD and equalized, the tails sit one threshold below VDD and the pair's drains are low. The input gates therefore stay in inversion, and the enable edge moves little of their charge, which keeps kickback low. The cross-coupled latch has 2.4/0.3 um NMOS and 1.2/0.2 um PMOS.

SAE drives only the reset devices and a local inverter pair, whose output (sael) switches the enable devices about 30 ps later with a sharp edge. The reset devices are therefore off before the switches conduct, and the amplifier does not depend on the edge of the shared SAE line. Two slow inverters after sael, 3/0.13 um switches ground the tails so that the latch regenerates at full strength.

Each latch output drives one inverter of the same size (setq, clrq), into a NOR set-reset latch. Q is NOR(holdb, clrq), with 2.4 um PMOS and 1 um NMOS, so a read of 0 pulls Q low one stage earlier than through the latch. A dummy gate on setq matches the Q driver's load on clrq. While SAE is low both inverters are low and the latch holds, so Q changes only when SAE fires and holds through writes and idle cycles.

### Offset

The input pair works in triode, so the input step changes its current only by the step over its overdrive (about 0.7 V). Every device in series with the pair therefore counts several times over at the input. The first cut had 55.9 mV of offset sigma at tt, set mostly by the enable switches and the latch NMOS (see the note Sense amplifier offset set by the switches and the latch, not the input pair). The present amplifier gives 23.9 mV sigma and a mean of -1.3 mV at tt. Before the local enable was added, sf_hot gave 23.1 mV against 24.4 mV at tt, so the corners differ little. What remains is mostly the input pair, whose width, length and mobility spreads act on the same 0.7 V overdrive. A larger pair would add bitline capacitance, so the 15 mV budget is still missed.

### Sense timing against slow cells

Every read must be correct or flagged. The slowest cell that the trip-ratio window lets go unflagged falls 2.7 times as slowly as a healthy one, so SAE must come late enough that such a cell still gives 3 sigma of offset plus margin. The sense delay chain already does this at every corner, and it was left as it was. The silent-read bench (`benches/silent.tcl`, rows `silent_reads` and `silent_reads_mismatch`) reads a degraded cell at a fixed scale per corner, chosen to give about 2.7 times the healthy fall, and writes and reads both values. Every write flips the cell. A healthy read of row 14 follows and gives the fall ratio. Under mismatch at tt each sample writes and reads one value at one of two scales (2.85, about 2.7 times the healthy fall, and 1.9, just below the trip point), chosen by its seed, so that 30 samples cover both values at both scales. A read is silent when Q is wrong and ERR is low.

Nominal, `signoff sim signoff/gourd.toml silent --corner tt,ss_cold,ff_hot,sf_hot,fs_cold --samples 0`, schematic:

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| Scale | 2.85 | 2.5 | 3.0 | 2.95 | 2.8 |
| Fall over the healthy fall | 2.65 | 2.70 | 2.68 | 2.71 | 2.73 |
| Differential at SAE, smaller of the two values, mV | 186 | 207 | 165 | 135 | 231 |
| ERR | 1 | 0 | 1 | 1 | 1 |
| Wrong and silent reads | 0 | 0 | 0 | 0 | 0 |

On the merged design (the whole sign-off run on commit dbc6dfd) the same reads gave the same differentials within 1 mV, and ERR is 1 at ss_cold as well, because the slice there now trips at 2.24 times the healthy fall.

The smallest differential, 135 mV at sf_hot, is 5.6 times the offset sigma at tt, so 3 sigma of offset (72 mV) leaves more than 60 mV of margin.

The slower SAE to Q (below) lengthens the access in the checkerboard (`signoff sim signoff/gourd.toml checkerboard --corner CORNER`, schematic). Every bit was correct and ERR stayed low at every corner:

| Access, CLK to Q, ns | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|
| Present amplifier and strobe loads | 1.97 | 1.06 | 1.72 | 1.07 |
| First cut | 1.64 | 0.90 | 1.44 | 0.90 |

The budget is 3.2 ns at any corner.

## Write driver

| Port | Function |
|---|---|
| D | write data |
| CLK | latch clock (LCLK), transparent while low, holds while high |
| WEN | pull-downs on while high |
| BL, BLB | bitlines, BL pulled low for D = 0, BLB for D = 1 |
| VDD, VSS | supply |

A transmission-gate latch with a clocked feedback inverter holds D. Two NOR gates form WEN and not D (for BL) and WEN and D (for BLB), and each drives one 0.8/0.13 um NMOS pull-down, so each bitline carries a single drain instead of a two-device stack.

## Testbenches

`benches/blocks/column_periphery.sp` holds one column of 16 bitcells with the addressed cell at the far end, the three blocks, Q loaded with 20 fF and one sg13g2_buf_1, and 4 fF on each bitline for the monitor inputs. The Metal2 wire is 6.8 fF a bitline: 40 um at 0.169 fF/um, the PDK's Metal2 RC fit for parasitic estimation (its tech LEF value without neighbours is 0.093 fF/um). The wordline also carries 120 fF for the gates of the other 15 cells of the row. Every input comes through 200 ohm with 100 ps edges on a 10 ns cycle. The sequence is write 1, read, write 0, read, idle, read, starting in the low phase with every latch set by .ic. The precharge runs from its own supply, and the charge it delivers in the low phase after the first read, divided by the bitline swing, gives the bitline capacitance.

SAE fires at a fixed time after the wordline's 50% point, chosen for each corner from supply and temperature so that the nominal differential is about 270 mV: 0.18 ns at tt, 0.22 ns at ss_cold, 0.17 ns at ff_hot, 0.28 ns at sf_hot and 0.12 ns at fs_cold.

Three more decks cover what the column run cannot:

- `benches/blocks/sense_amp_150mv.sp` reads 1, 0, 1, 0 with the falling bitline held 150 mV below the one at VDD.
- `benches/blocks/write_weak_cell.sp` writes 1 and 0 into a bench copy of the bitcell with access and pull-down widths divided by 3.
- `benches/blocks/sense_amp_offset.sp` finds the trip point by bisection between -80 and +80 mV of BL - BLB (0.3 mV resolution), once after a read of 0 and once after a read of 1. It prints the mean of the two trip points as offset_mv and their gap as hysteresis_mv. The falling bitline sits at VDD minus the differential.

The runs used a scratch configuration of kind models that listed bitcell, precharge, sense_amp and write_driver as cells and these decks as benches (`column`, `sa150`, `weak`, `offset`), the same names and decks as in `benches/blocks/blocks.toml`, which now serves `make blocks`. One run of the column bench takes 22 s of CPU on one thread.

## Results

The tables below were made with the first bitcell (access 0.45/1.05 um, pull-down 0.5/0.13 um, pull-up 0.15/0.3 um), before it was enlarged (see the note A 3x fall was out of reach of the degraded cell). They are kept as the record of those runs and have not been rerun with the present cell. The present cell's column figures at the four corner crossings are in the note Corner crossings, where the bitlines come to about 30 fF.

Column bench, `signoff sim CONFIG column --corner CORNER` with that scratch configuration, schematic:

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| Bitline capacitance, fF | 25.9 | 25.3 | 26.7 | 26.0 | 26.0 |
| Healthy fall T_h, 80% to 30%, ps | 326 | 362 | 348 | 523 | 219 |
| Differential 0.25 ns after wordline, mV | 419 | 313 | 455 | 225 | 698 |
| Differential 0.4 ns after wordline, mV | 713 | 551 | 757 | 401 | 1062 |
| Differential 0.6 ns after wordline, mV | 988 | 827 | 1034 | 621 | 1283 |
| SAE after wordline 50%, ps | 182 | 222 | 172 | 282 | 122 |
| Differential at SAE, mV | 279 | 269 | 280 | 263 | 274 |
| SAE to Q 50%, rise / fall, ps | 303 / 274 | 445 / 390 | 233 / 218 | 371 / 356 | 253 / 222 |
| Kickback on the high bitline, mV | 24 | 15 | 33 | 22 | 28 |
| Write fall 80% to 30%, worst bitline, ps | 59 | 90 | 45 | 85 | 43 |
| Write fall over T_h | 0.18 | 0.25 | 0.13 | 0.16 | 0.19 |
| Write flip after wordline 50%, ps | 156 | 261 | 153 | 272 | 100 |
| Precharge to 0.98 VDD after the falling edge, worst, ps | 928 | 1154 | 797 | 978 | 864 |
| Precharge to 0.98 VDD after PCHB 50%, ps | 469 | 670 | 339 | 514 | 409 |
| Q holds through writes and idle | yes | yes | yes | yes | yes |
| Reads correct (of 3) | 3 | 3 | 3 | 3 | 3 |
| Writes correct (of 2) | 2 | 2 | 2 | 2 | 2 |

Sense amplifier at 150 mV, `signoff sim CONFIG sa150 --corner CORNER`, schematic:

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| Reads correct (of 4) | 4 | 4 | 4 | 4 | 4 |
| SAE to Q 50%, rise / fall, ps | 334 / 310 | 528 / 479 | 253 / 230 | 402 / 393 | 279 / 251 |
| Kickback, bitline held through 2 kohm, mV | 11 | 8 | 14 | 10 | 11 |

Weakened cell, `signoff sim CONFIG weak --corner CORNER`, schematic. Both writes flip the cell at every corner, well inside the high phase:

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| Flip after wordline 50%, write 1 / write 0, ps | 222 / 224 | 326 / 332 | 277 / 277 | 412 / 416 | 148 / 149 |

The healthy fall in this column is about 10% shorter than the bitcell's figures on an ideal 25 fF (0.33 against 0.37 ns at tt). The capacitance from the precharge charge is an average over the whole swing, while the sense amplifier's input gates and the junctions hold less charge at low bitline voltage.

### Present sense amplifier in the column bench

The tables above predate the present amplifier. The column bench was rerun with the present cell and amplifier (`signoff sim benches/blocks/blocks.toml column --corner CORNER`, schematic). SAE comes from the bench's own source here, at a fixed time after the wordline:

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| Bitline capacitance, fF | 29.9 | 29.3 | 30.7 | 30.0 | 29.9 |
| Healthy fall T_h, 80% to 30%, ps | 357 | 374 | 403 | 580 | 239 |
| Differential at SAE, mV | 213 | 235 | 190 | 204 | 201 |
| SAE to Q 50%, rise / fall, ps | 500 / 445 | 736 / 648 | 390 / 355 | 641 / 593 | 395 / 343 |
| Kickback on the high bitline, mV | 33 | 22 | 45 | 28 | 42 |
| Reads correct (of 3), writes correct (of 2) | 3, 2 | 3, 2 | 3, 2 | 3, 2 | 3, 2 |

The local enable and the slower regeneration cost about 190 ps of SAE to Q at tt (314 ps before) and 290 ps at ss_cold. The wide enable switches raise the kickback from 22 to 33 mV at tt and to 45 mV at ff_hot, inside the 50 mV budget.

## Not met

- Offset. 23.9 mV sigma at tt over 30 samples against 15 mV (`signoff sim benches/blocks/blocks.toml offset --corner tt --samples 30`, schematic). The silent-read bench shows that SAE covers it for every cell up to 2.7 times the healthy fall. A double-tail amplifier met the offset (12.5 mV sigma at tt) but loaded the bitlines to 30.3 fF and kicked the floating bitline by up to 106 mV, so it was not adopted (see Double-tail sense amplifier loaded and kicked the floating bitline).
- SAE to Q is 500 ps at tt and 736 ps at ss_cold. Both latch outputs fall to about mid-rail together before the latch regenerates, the two NOR stages behind it add about 100 ps, and the local enable and delayed regeneration add the rest.
- Bitline capacitance is about 30 fF, at the top of the 20 to 30 fF range. The sense amplifier's input gates are about 2.5 fF of it.
- The crossings outside the five corners were not run with the present amplifier.
