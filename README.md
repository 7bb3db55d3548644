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

RESULTS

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
