# Control and row decoder

The control block turns CLK and the registered inputs into the array strobes, and the row decoder turns the latched address into one wordline. Both are sg13_lv transistor schematics (`cells/control.spice`, `cells/row_decoder.spice`) with no standard cells inside.

## Row decoder

The row decoder buffers A0 to A3 into true and complement lines, predecodes A1A0 and A3A2 into two groups of four lines (NAND2 and inverter), and gives each row a NAND3 of its two predecode lines and WLEN, followed by an inverter that drives the wordline.

WLEN is always the last input to arrive, because the address is latched in the low phase. Its NMOS sits next to the NAND3 output, and its PMOS is twice the width of the address PMOS so that the row is released quickly when WLEN falls. The address can change only while WLEN is low, so unselected rows never glitch.

| Device group | Size (um) | Reason |
|---|---|---|
| Address buffers | P 0.75, N 0.5 | two predecoder gates each |
| Predecode NAND2 / inverter | P 0.6, N 0.8 / P 1.5, N 1 | four row gates each |
| Row NAND3 | P 2 (WLEN), 1 (address), N 2 stack | 16 um driver gate in about one inverter delay |
| Wordline driver | P 8, N 8 | about 160 fF of access gates and wire, row below 0.1 VDD soon after WLEN falls |

## Control

We run the block from CLK and from a replica wordline. The replica is a copy of the WLEN gate (without EN) with the WLEN load of 16 row gates, then a copy of a row gate and a row driver, loaded with 34 fingers of the bitcell's 0.6/1.5 um access gate for the 32 gates and the wire of a real row. A detector with a low switching point (3 um NMOS against 0.75 um PMOS) watches it, and two inverters buffer its output. The lumped replica load lags a real row slightly, and the detector adds the rest of the margin to the rows. Because the replica fires in every cycle, idle cycles have the same LCLK, CLR and PCHB timing as reads and writes.

- LCLK is a NOR of CLK and the replica status, buffered. It rises two gates after CLK and falls only when CLK is low and the replica has fallen. The input latches (EN, WE, A0 to A3) are transparent while LCLK is low.
- WLEN is CLK AND LCLK AND the latched EN. It rises after the latches close and falls with CLK.
- PCHB is a NAND of its own inverted clock and the buffered replica status. It rises two gates after CLK and falls two gates after the detector, ahead of LCLK.
- CLR is the inverse of LCLK with its own driver. It falls at the rising edge and rises when LCLK falls, well after ECLK.
- ECLK and ARM are buffered CLK.
- RD is the latched EN AND NOT WE. WEN is CLK AND the latched EN AND the latched WE.
- SAE starts from WLEN AND RD. One delay stage discharges its node through a copy of the cell's read stack (0.6u/1.5u over 0.65u/0.13u) into a 0.6/0.4 um gate load, then an inverter and a NAND with the start signal drive SAE. SAE therefore never fires in writes or idle cycles and falls as soon as WLEN does.

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock |
| EN, WE, A0 to A3 | input | latched while LCLK is high |
| AL0 to AL3 | output | latched address, true polarity |
| LCLK | output | latch clock, high closes the latches |
| WLEN | output | wordline enable to row_decoder |
| PCHB | output | precharge while low |
| SAE | output | sense enable, rising edge fires |
| WEN | output | write enable for the whole high phase |
| RD | output | latched read, steady while LCLK is high |
| ARM, CLR | output | pulse detector arm and clear |
| ECLK | output | err_register clock |

| Device group | Size (um) | Reason |
|---|---|---|
| LCLK NOR | P 4 stack, N 2 | latches close about 0.15 ns after CLK, ahead of the input change at 0.3 ns |
| Strobe drivers (LCLK, SAE) | P 6, N 3 | 60 to 75 fF in 16 columns |
| WLEN NAND3 / driver | P 4 (CLK), 2, N 3 stack / P 10, N 6 | 64 um of row gates, rows released about 0.2 ns after CLK falls at ss_cold |
| Strobe drivers (CLR, ECLK, ARM, WEN) | P 3, N 2 | 60 fF |
| PCHB NAND | P 6 (clock), 3, N 8 stack | 75 fF, PCHB at 0.81 ns after CLK falls at ss_cold |
| PCHB clock inverter | P 3, N 3 | PCHB ahead of the rising row |
| Replica driver | P 8, N 8 | as a row driver |
| Replica load | 34 fingers of 0.6/1.5 | 32 access gates and 40 um of wire |
| Replica detector and buffers | N 3, P 0.75 / P 1.5, N 3 / P 6, N 2 | low switching point, then a fast edge into the PCHB NAND |
| Sense stage | read stack and a 0.6/0.4 gate load | delay follows the cell current, CLK to SAE as before the bitcell grew |
| Latches | input P 0.75, N 0.5, feedback 0.15 | feedback never fights the input |

## Testbench

`benches/blocks/control_decoder.sp` connects both blocks. Row 15 carries 16 bitcell instances on 40 um of wordline in four pieces (9 ohm and 2 fF each, four cells at each joint), and the far-end cell has BL and BLB on 25 fF each with two 1 um PMOS precharge devices on PCHB. Rows 0 to 14 carry 160 fF each, the 152 fF of access gates of 16 bitcells (measured at tt) plus 8 fF of wire, the same as row 15. Every input comes from a PWL source through 500 ohm with 100 ps edges and changes 0.3 ns after each rising edge, at 100 MHz, starting in the low phase with every latch and cell set by `.ic`. The sequence is read 15, read 14, read 15, write 14, write 15, idle with address 0, read 15.

We estimated the strobe loads for 16 columns as gates plus about 50 um of wire:

| Net | Load (fF) |
|---|---|
| SAE, PCHB | 75 |
| WEN, ARM, CLR, LCLK, ECLK | 60 |
| RD | 40 |
| WLEN (wire only) | 10 |
| AL0 to AL3 | 5 |

PCHB counts as falling when it leaves 0.9 VDD, where the precharge PMOS is still off, and the rows count as low below 0.1 VDD. CLK to Q is SAE plus 0.2 ns for the sense amplifier, which is not in this bench.

## Results

Schematic figures from `signoff sim CONFIG control_decoder --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2`, where CONFIG was a scratch configuration with the same deck as `benches/blocks/blocks.toml` that listed bitcell, row_decoder and control. Each value is the worst over the cycles in which it applies.

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| CLK to far-end WL15 at 50% (ns) | 0.502 | 0.753 | 0.387 | 0.621 | 0.416 |
| CLK to any selected row at 50% (ns) | 0.525 | 0.796 | 0.399 | 0.650 | 0.432 |
| Peak of unselected rows (mV) | 0.59 | 0.50 | 0.70 | 0.51 | 0.68 |
| Highest row when LCLK falls (mV) | 0.33 | 0.19 | 0.64 | 0.34 | 0.36 |
| Rows below 0.1 VDD to PCHB fall (ps) | 182 | 272 | 133 | 214 | 153 |
| CLK fall to PCHB at 50% (ns) | 0.556 | 0.810 | 0.429 | 0.661 | 0.470 |
| CLK fall to LCLK at 50% (ns) | 0.621 | 0.930 | 0.464 | 0.740 | 0.520 |
| PCHB high before the row rises (ps) | 233 | 387 | 177 | 311 | 183 |
| CLR low before the row rises (ps) | 124 | 211 | 89 | 146 | 106 |
| CLK to LCLK at 50% (ps) | 158 | 215 | 129 | 186 | 137 |
| CLK to SAE at 50% (ns) | 0.882 | 1.242 | 0.718 | 1.111 | 0.711 |
| Bitline differential at SAE (mV) | 451 | 484 | 389 | 332 | 562 |
| CLK to Q, estimated (ns) | 1.08 | 1.44 | 0.92 | 1.31 | 0.91 |
| CLR rise after ECLK fall (ns) | 0.563 | 0.851 | 0.416 | 0.665 | 0.471 |
| Strobe errors (SAE, WEN, WLEN in the wrong cycle) | 0 | 0 | 0 | 0 | 0 |

The five corners take about 3.5 minutes of wall time on two threads, about 70 s of CPU a corner.

## Open points

- PCHB falls 0.81 ns after CLK falls at ss_cold. With the 0.67 ns that the precharge needs there, the bitlines reach 0.98 VDD about 1.48 ns after the falling edge, inside the 1.5 ns but with little room. This is not shown here, because the bench has only a stand-in precharge.
- CLK to Q is an estimate until the sense amplifier is in the bench.
- Only about 40% of the WLEN to SAE delay is set by the read-stack stage, and the rest is plain logic. The differential stays between 332 and 562 mV across the corners, but it has not been run with mismatch.
- The bench cell is never written, because there is no write driver in it. WEN is checked for timing only.
- Rows 0 to 14 are lumped 160 fF capacitors, which is slower than the real row 15. The 0.796 ns at ss_cold comes from row 14.
- CLR leads the rising row by only 89 ps at ff_hot.
- The crossings outside the five corners (ss hot, ff cold, fs at 1.08 V, sf at 1.32 V) have not been run.
