# Control and row decoder

The control block turns CLK and the registered inputs into the array strobes, and the row decoder turns the latched address into one wordline. Both are sg13_lv transistor schematics (`cells/control.spice`, `cells/row_decoder.spice`) with no standard cells inside.

## Row decoder

The row decoder buffers A0 to A3 into true and complement lines, predecodes A1A0 and A3A2 into two groups of four lines (NAND2 and inverter), and gives each row a NAND3 of its two predecode lines and WLEN, followed by an inverter that drives the wordline.

WLEN is always the last input to arrive, because the address is latched in the low phase. Its NMOS sits next to the NAND3 output, and its PMOS is twice the width of the address PMOS so that the row is released quickly when WLEN falls. The address can change only while WLEN is low, so unselected rows never glitch.

| Device group | Size (um) | Reason |
|---|---|---|
| Address buffers | P 0.75, N 0.5 | two predecoder gates each |
| Predecode NAND2 / inverter | P 0.6, N 0.8 / P 1.5, N 1 | four row gates each, about 14 fF |
| Row NAND3 | P 2 (WLEN), 1 (address), N 1.5 stack | driver gate in about one inverter delay |
| Wordline driver | P 6, N 4 | about 140 fF of access gates and wire, row below 0.1 VDD soon after WLEN falls |

## Control

We run the block from CLK and from a replica wordline. The replica is a copy of the WLEN gate (without EN), a copy of a row gate and a row driver whose pull-down is three quarters as wide, loaded with 34 access-gate fingers for the 32 gates and the wire of a real row. A detector with a low switching point (1.5 um NMOS against 0.3 um PMOS) watches its far end. Because the replica fires in every cycle, idle cycles have the same LCLK, CLR and PCHB timing as reads and writes.

- LCLK is a NOR of CLK and the replica status, buffered. It rises two gates after CLK and falls only when CLK is low and the replica has fallen. The input latches (EN, WE, A0 to A3) are transparent while LCLK is low.
- WLEN is CLK AND LCLK AND the latched EN. It rises after the latches close and falls with CLK.
- PCHB comes from its own NOR of CLK and the replica status, so it rises at the clock edge and falls with LCLK.
- CLR is the inverse of LCLK with its own driver. It falls at the rising edge and rises when LCLK falls, well after ECLK.
- ECLK and ARM are buffered CLK.
- RD is the latched EN AND NOT WE. WEN is CLK AND the latched EN AND the latched WE.
- SAE starts from WLEN AND RD. One delay stage discharges its node through a copy of the cell's read stack (0.45u/1.05u over 0.5u/0.13u) into one access-gate load, then an inverter and a NAND with the start signal drive SAE. SAE therefore never fires in writes or idle cycles and falls as soon as WLEN does.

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
| Strobe drivers (LCLK, WLEN, SAE) | P 6, N 3 | 45 to 75 fF in 16 columns |
| Strobe drivers (PCHB, CLR, ECLK, ARM, WEN) | P 3, N 2 | 60 to 75 fF |
| Replica driver | P 6, N 3 | three quarters of a row pull-down, so it falls behind every real row |
| Replica load | 34 fingers of 0.45/1.05 | 32 access gates and 40 um of wire |
| Sense stage | read stack and one access-gate load | delay follows the cell current |
| Latches | input P 0.75, N 0.5, feedback 0.15 | feedback never fights the input |

## Testbench

`benches/blocks/control_decoder.sp` connects both blocks. Row 15 carries 16 bitcell instances on 40 um of wordline in four pieces (9 ohm and 2 fF each, four cells at each joint), and the far-end cell has BL and BLB on 25 fF each with two 1 um PMOS precharge devices on PCHB. Rows 0 to 14 carry 140 fF each. Every input comes from a PWL source through 500 ohm with 100 ps edges and changes 0.3 ns after each rising edge, at 100 MHz, starting in the low phase with every latch and cell set by `.ic`. The sequence is read 15, read 14, read 15, write 14, write 15, idle with address 0, read 15.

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

Schematic figures from `signoff sim build/scratch/ctrl.toml control_decoder --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2`, where the configuration lists bitcell, row_decoder and control. Each value is the worst over the cycles in which it applies.

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| CLK to far-end WL15 at 50% (ns) | 0.489 | 0.740 | 0.373 | 0.605 | 0.403 |
| CLK to any selected row at 50% (ns) | 0.535 | 0.813 | 0.403 | 0.659 | 0.440 |
| Peak of unselected rows (mV) | 0.41 | 0.34 | 0.51 | 0.34 | 0.52 |
| Highest row when LCLK falls (mV) | 0.11 | 0.05 | 0.60 | 0.11 | 0.15 |
| Rows below 0.1 VDD to PCHB fall (ps) | 263 | 406 | 194 | 312 | 219 |
| CLK fall to PCHB at 50% (ns) | 0.726 | 1.080 | 0.559 | 0.893 | 0.599 |
| PCHB high before the row rises (ps) | 126 | 233 | 93 | 183 | 93 |
| CLR low before the row rises (ps) | 138 | 236 | 95 | 160 | 117 |
| CLK to LCLK at 50% (ps) | 149 | 204 | 121 | 176 | 129 |
| CLK to SAE at 50% (ns) | 0.880 | 1.248 | 0.711 | 1.112 | 0.708 |
| Bitline differential at SAE (mV) | 535 | 532 | 495 | 404 | 660 |
| CLK to Q, estimated (ns) | 1.08 | 1.45 | 0.91 | 1.31 | 0.91 |
| CLR rise after ECLK fall (ns) | 0.683 | 1.040 | 0.512 | 0.829 | 0.563 |
| Strobe errors (SAE, WEN, WLEN in the wrong cycle) | 0 | 0 | 0 | 0 | 0 |

One run takes about 70 s of CPU on one thread.

## Open points

- PCHB falls 1.08 ns after CLK falls at ss_cold, which leaves the precharge about 0.4 ns of its 1.5 ns to bring the bitlines to 0.98 VDD. This is not shown here, because the bench has only a stand-in precharge.
- CLK to Q is an estimate until the sense amplifier is in the bench.
- Only about 40% of the WLEN to SAE delay is set by the read-stack stage, and the rest is plain logic. The differential still stays between 404 and 660 mV across the corners, but it has not been run with mismatch.
- The bench cell is never written, because there is no write driver in it. WEN is checked for timing only.
- Rows 0 to 14 are lumped 140 fF capacitors, which is slower than the real row 15. The 0.813 ns at ss_cold comes from row 14.
- PCHB and CLR lead the rising row by only 93 ps at ff_hot and fs_cold.
- The crossings outside the five corners (ss hot, ff cold, fs at 1.08 V, sf at 1.32 V) have not been run.
