# GOURD

GOURD is a 16 x 16 SRAM macro for IHP SG13G2 in which every column carries two bitline slow-transition monitors. A read whose bitline falls about twice as slowly as a healthy one raises that column's ERR in the same cycle, while read access stays within 4 ns at 100 MHz. It is meant for safety-critical chips whose memory must report ageing or a marginal cell before it returns wrong data.

Each monitor is a transition detector (two skewed four-inverter paths into a transmission-gate XOR) whose pulse is as wide as the bitline's fall between its two switching points, followed by a pulse detector whose delay element is a replica bitline discharged through copies of the cell's own read stack. Any overlap of the pulse and its delayed copy sets a latch, and the column's ERR register captures it on the falling edge of CLK. The register also flags a read in which neither bitline passed its low switching point, so very slow and dead cells are reported too.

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
   +--------------------------------------------------------------|---+
   |  16 x bitcell on BL / BLB        precharge      write_driver <+   |
   |                                  sense_amp ----------------------->  Q
   |  BL  -> transition_detector -> pulse_detector -> FLAGT --+        |
   |  BLB -> transition_detector -> pulse_detector -> FLAGC --+        |
   |        (LOWT, LOWC) ------------------------------> err_register ---> ERR
   +-------------------------------------------------------------------+
```

Each leaf block is one hand-written SPICE subcircuit in `cells/`. The levels above are netlists in `netlists/`: `column.spice` (15 cells, the periphery and both monitors, with estimated wire loads) and `slice.spice` (control, row decoder, the critical column and the 15 other cells of the critical row as wordline loads, each on its own precharged bitlines). The critical cell sits at the far end of both its wordline and its bitlines.

## Results

Every figure below comes from the schematic with estimated wire loads (the column is not drawn yet), from one whole CI run of `signoff run signoff/gourd.toml` on commit 4d44dc9. A figure in bold misses its limit and stands in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Bench |
|---|---|---|---|---|---|---|---|
| Read access, CLK to Q, 100 MHz | at most 4.0 ns | 1.13 | 1.64 | 0.90 | 1.44 | 0.90 | checkerboard |
| Checkerboard bits correct | 100 % | 100 | 100 | 100 | 100 | 100 | checkerboard |
| False flags, nominal cells | 0 | 0 | 0 | 0 | 0 | 0 | checkerboard |
| Differential at SAE, mean minus 3 sigma, 30 samples | at least 120 mV | 469 | 488 | | | | readmc |
| False flags, 30 mismatch samples | 0 | 0 | | | | | readmc |
| 3x reads flagged | 100 % | 100 | **66.7** | 100 | 100 | 100 | detect |
| Latch set before the capture, 3x read | 0.5 ns budget | 2.07 | 0.95 | 2.37 | 1.07 | 2.77 | detect |
| Trip ratio | 1.5 to 2.7 | 2.07 | **3.50** | 1.84 | 1.88 | 2.28 | trip |
| Access increase from monitor loading | at most 5 % | 3.55 | | | | | loading |
| Monitor power per bitline (whole VDDM) | at most 15 uW | **20.1** | | | | | monpower |
| Read access at 200 MHz (stretch) | at most 2.5 ns | 1.13 | | | | | checkerboard, tclk = 5 ns |
| Hold leakage per bit (stretch) | at most 2 nA | | | **15.1** | | | leakage |
| False flags, 100 ns high phase (own row) | 0 | | | 0 | | | slowclock |

Notes on the figures:

- The healthy 80% to 30% fall is 0.351 ns at tt, 0.351 at ss_cold, 0.403 at ff_hot, 0.568 at sf_hot and 0.233 at fs_cold (checkerboard).
- Loading costs 71 mV of differential at SAE at tt, and the plain CLK-to-Q change is 0.27 % (loading).
- The monitor-power bench charges the column's whole VDDM, both monitors, to the one bitline that swings. The monitor on that bitline alone takes about 100 fJ a cycle, 10 uW, in its block bench.
- At ss_cold the trip search first sees ERR at 3.5 times the healthy fall, so one of the three degraded reads in the detect bench is missed. The block benches put the same monitor at 2.30 there, and the cause of the difference is still open.
- The planted fault `tests/faults/clear_disconnected.patch` disconnects the pulse detector's clear and must fail the detect row.
- Block-level figures (detector switching points, k, skew, D, trip ratio by block search, energy) are in the note Monitor block benches, the periphery in Column periphery, the control timing in Control and row decoder, and the corner crossings in Corner crossings.

![Checkerboard at tt](doc/plots/checkerboard_tt.png)

The plot shows the checkerboard at tt on the schematic (`benches/checkerboard.sp`, drawn by `tcl/plot.tcl`): writes of rows 15 and 14, reads of both, an idle cycle, then the inverse. Q changes only in the reads that toggle it, and ERR stays low.

## CI time

One whole CI run (`.ci/run` in a clean clone of commit 199e0e0 on 8 cores, with an empty HOME) ended green with `SIGNOFF OPEN` in 2,350 s of wall time and 15,110 core-seconds (251 minutes of user time), against the plan's budget of 12,000 core-seconds. The sign-off's spec check took 1,925 s and the planted fault 420 s. An earlier whole run on commit 4d44dc9 gave the same figures in 2,455 s. Under that 8-way load one run took (timed in the run on 4d44dc9):

| Bench | Per run | Plan's budget |
|---|---|---|
| checkerboard, one corner | 260 to 295 s (174 s at 200 MHz) | 6 minutes |
| readmc, one sample | 110 to 165 s | 40 s |
| trip search, one corner (7 trials) | 359 to 593 s | 5 minutes |
| detect search, one corner | 353 to 459 s | 5 minutes |
| loading, monpower, slowclock, leakage | 354, 163, 116 and 1 s | |

The overrun stands in `signoff/pending` as `ci_budget`.

## Commands

The main job writes and reads the checkerboard through the critical row and column at the typical corner:

    make checkerboard

The measurement code's tests:

    make test

`make bench BENCH=detect CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off.

## Requirements

- `signoff`, the project's sign-off command, is required. It supplies the kit's models and corners to every bench and judges each figure against the specification's rows in `signoff/gourd.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT` (`ihp-sg13g2`).
- Tcl 8.6 with tcltest, and GNU make. `.ci/run` installs them from Debian's packages where they are missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf blocks, one subcircuit a file |
| `netlists/` | column and slice netlists |
| `benches/` | the macro benches that sign-off runs, their Tcl scoring and searches, and the bench-side degraded cell |
| `benches/stimulus/` | generated PWL stimuli and cell contents (by `tcl/stimulus.tcl`, `make stimulus`) |
| `benches/blocks/` | block benches run outside CI |
| `tcl/gourd/` | measurement code: waveform reading, cycle scoring, searches |
| `tests/` | tcltest cases of the measurement code, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | configuration, locked limits and corners, and `pending` |
| `doc/` | datasheet, design review, block notes and design failures |
