# GOURD

GOURD is a 16 x 16 SRAM macro for IHP SG13G2 in which every column carries two bitline slow-transition monitors. A read whose bitline falls about twice as slowly as a healthy one raises that column's ERR in the same cycle, while read access stays within 4 ns at 100 MHz. It is meant for safety-critical chips whose memory must report ageing or a marginal cell before it returns wrong data.

Each monitor is a transition detector (two skewed four-inverter paths into a transmission-gate XOR) whose pulse is as wide as the bitline's fall between its two switching points, followed by a pulse detector whose delay element is a replica bitline discharged through copies of the cell's own read stack. Any overlap of the pulse and its delayed copy sets a latch. Each pulse detector also raises DONE once its comparison is decided and its own bitline has passed the low switching point. The column's error register captures RD and (FLAGT or FLAGC or not (DONET xor DONEC)) once the replica wordline has fallen after CLK's falling edge, so a read in which neither bitline has finished its fall (a very slow or dead cell), or in which both have, raises ERR too. No delay in the error condition is matched to the pulse detector.

## Block diagram

```
 CLK EN WE A[3:0]
        |
   +----v----+  AL[3:0], WLEN   +-------------+
   | control |----------------->| row_decoder |---> WL[15:0]
   +----+----+                  +-------------+
        | LCLK PCHB SAE WEN RD ARM CLR ECLK
        v
   one column (x16)                                                D
   +---------------------------------------------------------------|--+
   |  16 x bitcell on BL / BLB        precharge      write_driver <+  |
   |                                  sense_amp ----------------------->  Q
   |  BL  -> transition_detector -> pulse_detector -> FLAGT, DONET --+ |
   |  BLB -> transition_detector -> pulse_detector -> FLAGC, DONEC --+ |
   |                                                  err_register <-+---> ERR
   +-------------------------------------------------------------------+
```

Each leaf block is one hand-written SPICE subcircuit in `cells/`. The levels above are netlists in `netlists/`: `column.spice` (16 cells, the periphery and both monitors; the drawn column's schematic, with no wire loads) and `slice.spice` (control, row decoder, the critical column with the schematic's wire estimate, and the 15 other cells of the critical row as wordline loads, each on its own precharged bitlines). The critical cell sits at the far end of both its wordline and its bitlines, beside the drawn row-15 cell, which the slice holds unselected. `layout/column.py` draws the column (note Drawn column).

## Results

The first table comes from the schematic with estimated wire loads, from the whole `.ci/run` on a clean clone of commit de0de63 (`signoff run signoff/gourd.toml`). A figure in bold misses its limit and stands in `signoff/pending`. The rows that the specification judges on the extracted column are met here on the schematic only; the drawn column's extraction is recorded in the second and third tables.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Bench |
|---|---|---|---|---|---|---|---|
| Read access, CLK to Q, 100 MHz | at most 4.0 ns | 1.36 | 1.99 | 1.07 | 1.73 | 1.08 | checkerboard |
| Checkerboard bits correct | 100 % | 100 | 100 | 100 | 100 | 100 | checkerboard |
| False flags, nominal cells | 0 | 0 | 0 | 0 | 0 | 0 | checkerboard |
| Differential at SAE, mean minus 3 sigma, 30 samples | at least 120 mV | 444 | 472 | | | | readmc |
| False flags, 30 mismatch samples | 0 | 0 | | | | | readmc |
| Wrong reads, 30 mismatch samples (own row) | 0 | 0 | 0 | | | | readmc |
| 3x reads flagged | 100 % | 100 | 100 | 100 | 100 | 100 | detect |
| FLAG before the capture, 3x read | 0.5 ns budget | 2.54 | 1.92 | 2.56 | 1.53 | 3.23 | detect |
| DONE before the capture, 3x read | 0.3 ns budget | 2.30 | 1.73 | 2.31 | 1.17 | 3.05 | detect |
| Trip ratio, worse of BL and BLB | 1.5 to 2.7 | 1.79 | 2.07 | 1.79 | 1.80 | 1.78 | trip |
| Reads wrong with ERR low, about 2.7x cells (own row) | 0 | 0 | 0 | 0 | 0 | 0 | silent |
| The same, 30 mismatch samples (own row) | 0 | 0 | | | | | silent |
| Cycles after power-up until ERR is valid (own row) | at most 2 | 2 | 2 | 2 | 2 | 2 | startup |
| Access increase from monitor loading | at most 5 % | 3.57 | | | | | loading |
| Monitor power per bitline | at most 15 uW | 11.64 | | | | | monpower |
| Read access at 200 MHz (stretch) | at most 2.5 ns | 1.36 | | | | | checkerboard, tclk = 5 ns |
| Hold leakage per bit (stretch) | at most 2 nA | | | **15.1** | | | leakage |
| False flags, 100 ns high phase (own row) | 0 | | | 0 | | | slowclock |

Notes on the figures:

- The healthy 80% to 30% fall is 0.378 ns at tt, 0.366 at ss_cold, 0.429 at ff_hot, 0.603 at sf_hot and 0.252 at fs_cold (checkerboard). ERR is raised by FLAG at the trip point at every corner (`trip_by_flag`), and no 3x read has a late DONE (`done_late_reads` 0).
- The differential at SAE is signed by the data, so a read that flips gives a negative figure. Its mean is 482 mV at tt and 520 mV at ss_cold, with sigmas of 12.8 and 15.9 mV (readmc).
- The start-up bench reads a cell narrowed 3.6 times, which falls 3.20 to 3.68 times the healthy fall at the five corners.
- Loading costs 83 mV of differential at SAE at tt, and the plain CLK-to-Q change is 0.12 % (loading).
- The monitor power counts the column's whole VDDM (both monitors and the error register) and one sixteenth of the ARM, CLR and ECLK drivers, over two bitlines (datasheet, Power). It meets the specification's 15 uW but not the architecture's energy budget of 10 uW, which stands in `signoff/pending` after three recorded attempts (note Monitor power).
- The 200 MHz checkerboard at tt raises no false flag, but ERR is budgeted only with a high phase of at least 4.75 ns, so that row judges access only.
- The silent-read bench reads one fixed scale a corner (2.69 to 2.79 times the healthy fall) in both values, and under mismatch at tt cells at 2.7x and just below the trip point.
- The planted fault `tests/faults/clear_disconnected.patch` disconnects the pulse detector's clear, so the healthy read after a flagged one stays flagged, and must fail the start-up row.
- Under 30 mismatch samples the block trip search gives a mean of 1.96 and a sigma of 0.27 at tt (3 samples below 1.5) and a mean of 2.24 and a sigma of 0.34 at ss_cold (4 samples above 2.7 and one below about 1.36), against the window of 1.5 to 2.7 and a sigma of 0.2 (`make trip-mismatch`, commit fe64a2c with the present cells, note Trip ratio under mismatch).
- Block-level figures are in the notes Monitor block benches, Column periphery, Control and row decoder, Input setup and hold, Plain buffer beside the replica delay element, Trip ratio under mismatch, Silent reads under mismatch, Error register cases and Corner crossings.

![Checkerboard at tt](doc/plots/checkerboard_tt.png)

The plot shows the checkerboard at tt on the schematic of commit 4d44dc9, before the first writes were made to flip their cells (`benches/checkerboard.sp`, drawn by `tcl/plot.tcl`): writes of rows 15 and 14, reads of both, an idle cycle, then the inverse. Q changes only in the reads that toggle it, and ERR stays low.

The drawn column has its own configuration, `signoff/column.toml` (`signoff run signoff/column.toml` on commit d47979d, extracted layout):

| Row or check | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| DRC, the kit's KLayout deck | no violation | pass | | | | |
| LVS, Magic and netgen | match | 532 devices, 34 ports | | | | |
| Area | | 3,031.9 um2 (20.0 x 149.14 um on the pitch) | | | | |
| Bitline capacitance, worse bitline with its monitor input (own row) | at most 25 fF | 24.26 | 23.69 | 24.72 | 24.36 | 24.31 |

The planted layout fault `tests/faults/bitlines_crossed.patch` crosses BL and BLB where the array meets the periphery and fails LVS. The column is assembled from the hand-drawn array, periphery, monitors and error register (note Drawn column). Its monitors' toggling wire is 450.5 fF a column against the 55 fF budget.

| Case (hand-drawn column, bitlines as drawn) | Figure | tt | ss_cold |
|---|---|---|---|
| Monitor wire scaled to the 55 fF budget | healthy reads flagged | 0 of 2 | 0 of 2 |
| | 3x reads flagged; FLAG and DONE before the capture | 2 of 2; 2.58, 2.27 ns | 2 of 2; 2.04, 1.75 ns |
| | trip ratio, BL / BLB (1.5 to 2.7) | 1.65 / 1.64 | **1.49** / 1.62 |
| Monitor wire doubled from that case | trip ratio, BL / BLB (change at most 0.15) | **1.93 / 1.87** | **1.93 / 1.87** |
| The drawing as it is (450.5 fF of toggling monitor wire a column) | healthy reads flagged | **2 of 2** | **1 of 2** |
| | monitor power per bitline (at most 15 uW) | 9.93 | |

On the hand-drawn column (commit 8210e17, extracted layout, note Slice on the extracted column) the monitor works with its wire at the budget, but its trip ratio sits at 1.49 to 1.65 with the replicas not yet resized on the drawn bitline and moves by up to 0.44 when that wire doubles, and with its full wire the healthy pulse does not survive; these stand under `column_layout` in `signoff/pending`.

On the extraction of the earlier row-packed drawing, at tt and ss_cold (commit 0b092fa, extracted layout):

| Case | Figure | tt | ss_cold |
|---|---|---|---|
| Monitor wire scaled to the 55 fF budget, bitline wire to the slice's 6 fF | healthy reads flagged | 0 of 2 | 0 of 2 |
| | 3x reads flagged; FLAG and DONE before the capture | 2 of 2; 2.81, 2.58 ns | 2 of 2; 2.34, 2.13 ns |
| | trip ratio, BL / BLB | 1.79 / 1.62 | 1.79 / 1.62 |
| Monitor wire doubled from that case | trip ratio, BL / BLB (change at most 0.15) | 1.79 / **1.91** | 1.79 / **1.79** |
| Bitlines as drawn, monitor wire at the budget | healthy reads flagged | **1 of 2** | **2 of 2** |
| The drawing as it is (1,212 fF of toggling monitor wire a column) | reads with FLAG or DONE before the capture | **none** | **none** |
| | monitor power per bitline (at most 15 uW) | **17.97** | |

On that drawing, too, the monitor worked only with its wire at the budget and its bitline wire at the slice's estimate, and the read of 1's trip ratio moved by 0.29 at tt when that wire doubled (note Read of 1 trip ratio moves with the monitor's wire).

## CI time

Whole runs of `.ci/run`, each on a clean clone with an empty HOME on an 8-core machine, ended with `SIGNOFF OPEN` and exit 0:

| Commit | Wall time | Core-seconds (user and system) | Other jobs on the machine |
|---|---|---|---|
| 1aefdc1 | 1,368 s | 9,353 | about two cores |
| ee49b14 | 1,993 s | 10,129 | four cores |
| a2790f4 | 991 s | 7,433 | none |
| 43ab0f5 | 1,295 s | 8,523 | three cores for the first 16 minutes |
| 6bef1d3 | 1,739 s | 9,983 | two simulations throughout |
| de0de63 | 878 s | 6,535 | none |
| ced13cc | 868 s | 6,595 | none |

The last two runs hold the monitor with DONE, the drawn column (`make gds` and `signoff run signoff/column.toml`, about 30 s; the hand-drawn column from ced13cc, whose configuration ends with `SIGNOFF PASS`) and the looser tolerances of the reads that stand far from the trip point's race (note CI time), against the 9,000 core-second budget. The slice still simulates the column's schematic, and the model and the sequencer's flow are not built yet; both will add to the figure.

## Commands

The main job writes and reads the checkerboard through the critical row and column at the typical corner:

    make checkerboard

The measurement code's tests:

    make test

`make bench BENCH=detect CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off. `make gds` draws the column into `build/gds/column.gds`, which `signoff run signoff/column.toml` checks. The block benches and the recorded runs outside CI are `make blocks`, `make setup-hold`, `make plain-buffer` and `make trip-mismatch`. `make extracted-reads` runs the slice's reads on the drawn column's extraction, `make extracted-monpower` its monitor power, `make wire-report` sums the monitor's toggling wire, and `make wire-scale F=0.0199 BITLINE=0.28` runs the reads and the trip search with the monitor's extracted wire scaled by F and the bitlines' by BITLINE (note Slice on the extracted column). `make silent-mismatch` and `make err-cases` run the silent reads under mismatch and the error register's cases (notes Silent reads under mismatch and Error register cases).

## Requirements

- `signoff`, the project's sign-off command, is required. It supplies the kit's models and corners to every bench and judges each figure against the specification's rows in `signoff/gourd.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT` (`ihp-sg13g2`).
- KLayout with the kit's PCell library (`libs.tech/klayout`), for `make gds`. The sign-off runs the kit's DRC deck in KLayout and LVS and extraction in Magic and netgen.
- Tcl 8.6 with tcltest, and GNU make. `.ci/run` installs them from Debian's packages where they are missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf blocks, one subcircuit a file |
| `netlists/` | column and slice netlists |
| `layout/` | the column's layout script and its picture's script |
| `benches/` | the macro benches that sign-off runs, their Tcl scoring and searches, and the bench-side degraded cell |
| `benches/stimulus/` | generated PWL stimuli and cell contents (by `tcl/stimulus.tcl`, `make stimulus`) |
| `benches/blocks/` | block benches run outside CI |
| `benches/extracted/` | the slice's configuration and benches on the drawn column's extraction, outside CI |
| `tcl/gourd/` | measurement code: waveform reading, cycle scoring, searches |
| `tests/` | tcltest cases of the measurement code, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | configuration, locked limits and corners, and `pending` |
| `doc/` | datasheet, design review, block notes and design failures |
