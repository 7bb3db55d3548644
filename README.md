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

Every figure below comes from the schematic with estimated wire loads, from the whole `.ci/run` on a clean clone of commit 43ab0f5 (`signoff run signoff/gourd.toml`), the same figures as on commit a2790f4. The column is drawn, but its extraction is not simulated in the slice yet, so there is no extracted column in this table. A figure in bold misses its limit and stands in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Bench |
|---|---|---|---|---|---|---|---|
| Read access, CLK to Q, 100 MHz | at most 4.0 ns | 1.35 | 1.98 | 1.07 | 1.73 | 1.07 | checkerboard |
| Checkerboard bits correct | 100 % | 100 | 100 | 100 | 100 | 100 | checkerboard |
| False flags, nominal cells | 0 | 0 | 0 | 0 | 0 | 0 | checkerboard |
| Differential at SAE, mean minus 3 sigma, 30 samples | at least 120 mV | 460 | 476 | | | | readmc |
| False flags, 30 mismatch samples | 0 | 0 | | | | | readmc |
| Wrong reads, 30 mismatch samples (own row) | 0 | 0 | 0 | | | | readmc |
| 3x reads flagged | 100 % | 100 | 100 | 100 | 100 | 100 | detect |
| Latch set before the capture, 3x read | 0.5 ns budget | 2.01 | 0.98 | 2.34 | 1.02 | 2.73 | detect |
| Trip ratio, worse of BL and BLB | 1.5 to 2.7 | 1.90 | 1.99 | 1.82 | 1.78 | 2.05 | trip |
| Reads wrong with ERR low, about 2.7x cells (own row) | 0 | 0 | 0 | 0 | 0 | 0 | silent |
| The same, 30 mismatch samples (own row) | 0 | 0 | | | | | silent |
| Cycles after power-up until ERR is valid (own row) | at most 2 | 2 | 2 | 2 | 2 | 2 | startup |
| Access increase from monitor loading | at most 5 % | 2.86 | | | | | loading |
| Monitor power per bitline | at most 15 uW | 14.94 | | | | | monpower |
| Read access at 200 MHz (stretch) | at most 2.5 ns | 1.35 | | | | | checkerboard, tclk = 5 ns |
| Hold leakage per bit (stretch) | at most 2 nA | | | **15.1** | | | leakage |
| False flags, 100 ns high phase (own row) | 0 | | | 0 | | | slowclock |

Notes on the figures:

- The healthy 80% to 30% fall is 0.369 ns at tt, 0.357 at ss_cold, 0.407 at ff_hot, 0.586 at sf_hot and 0.246 at fs_cold (checkerboard). The bitlines now carry the drawn row-15 cell beside the critical cell, a seventeenth cell, so the falls are about 2 % slower than before.
- The differential at SAE is signed by the data, so a read that flips gives a negative figure. Its mean is 498 mV at tt and 533 mV at ss_cold, with sigmas of 12.7 and 19.1 mV (readmc).
- The start-up bench reads a cell narrowed 3.6 times, which falls 3.15 to 3.68 times the healthy fall at the five corners.
- Loading costs 68 mV of differential at SAE at tt, and the plain CLK-to-Q change is 0.10 % (loading).
- The monitor power counts the column's whole VDDM (both monitors and the error register) and one sixteenth of the ARM, CLR and ECLK drivers, over two bitlines (datasheet, Power). It is met by 0.4 % after the energy cut (note Monitor power).
- At 200 MHz the error register's LOW path does not end within the 2.5 ns high phase, so ERR rises in every read; that row judges access only.
- The silent-read bench reads one fixed scale a corner (about 2.7 times the healthy fall) in both values, and under mismatch at tt cells at 2.7x and just below the trip point.
- The planted fault `tests/faults/clear_disconnected.patch` disconnects the pulse detector's clear, so the healthy read after a flagged one stays flagged, and must fail the start-up row (4 cycles at every corner with the patch, `signoff sim` on a patched copy).
- Block-level figures are in the notes Monitor block benches, Column periphery, Control and row decoder, Input setup and hold, Plain buffer beside the replica delay element, Trip ratio under mismatch and Corner crossings.

![Checkerboard at tt](doc/plots/checkerboard_tt.png)

The plot shows the checkerboard at tt on the schematic of commit 4d44dc9, before the first writes were made to flip their cells (`benches/checkerboard.sp`, drawn by `tcl/plot.tcl`): writes of rows 15 and 14, reads of both, an idle cycle, then the inverse. Q changes only in the reads that toggle it, and ERR stays low.

The drawn column has its own configuration, `signoff/column.toml` (`signoff run signoff/column.toml` on commit 8b11c0d, extracted layout):

| Row or check | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| DRC, the kit's KLayout deck | no violation | pass | | | | |
| LVS, Magic and netgen | match | 524 devices, 34 ports | | | | |
| Area | | 6,411 um2 (18.0 x 356.2 um) | | | | |
| Bitline capacitance, worse bitline with its monitor input (own row) | at most 25 fF | **34.3** | **33.1** | **35.9** | **34.4** | **34.1** |

The planted layout fault `tests/faults/bitlines_crossed.patch` crosses BL and BLB at the sense amplifier and fails LVS. The schematic's bitline is 17.0 fF at tt on the same bench (`signoff sim signoff/column.toml bitline --corner tt --schematic`), 23 fF with the slice's wire estimate. The cells alone put about 26 fF on a drawn bitline, so the row is out of reach with the present cell, and a trial of the slice on the extraction at tt flagged healthy reads and drew 43.0 uW per bitline of monitor power (note Drawn column heavier than its schematic). The figures in the first table therefore all come from the schematic.

## CI time

Four whole runs of `.ci/run`, each on a clean clone with an empty HOME on an 8-core machine, ended with `SIGNOFF OPEN` and exit 0:

| Commit | Wall time | Core-seconds (user and system) | Other jobs on the machine |
|---|---|---|---|
| 1aefdc1 | 1,368 s | 9,353 | about two cores |
| ee49b14 | 1,993 s | 10,129 | four cores |
| a2790f4 | 991 s | 7,433 | none |
| 43ab0f5 | 1,295 s | 8,523 | three cores for the first 16 minutes |

The last two runs hold the drawn column (`make gds` and `signoff run signoff/column.toml`, about 100 core-seconds) and the operating-point guesses of the slice decks (note CI time), against the 9,000 core-second budget. The circuits and benches of 43ab0f5 run the same slice simulations as a2790f4, so most of its 1,090 core-seconds more are taken to come from the three cores of block benches that ran beside it for its first 16 minutes; that is an estimate, not a measurement. The slice still simulates the column's schematic, and the model and the sequencer's flow are not built yet; both will add to the figure.

## Commands

The main job writes and reads the checkerboard through the critical row and column at the typical corner:

    make checkerboard

The measurement code's tests:

    make test

`make bench BENCH=detect CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off. `make gds` draws the column into `build/gds/column.gds`, which `signoff run signoff/column.toml` checks. The block benches and the recorded runs outside CI are `make blocks`, `make setup-hold`, `make plain-buffer` and `make trip-mismatch`. `make extracted-reads` runs the slice's reads on the drawn column's extraction, and `make wire-scale F=0.5` runs them and the trip search with the monitor's extracted wire scaled by F (note Slice on the extracted column).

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
