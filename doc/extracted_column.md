# Slice on the extracted column

The slice can run on the drawn column's extraction instead of its schematic. `benches/extracted/extracted.toml` lists the column as one cell with its layout (`build/gds/column.gds`) beside the leaf cells, so signoff extracts it and hands its flat netlist to the command benches in `$SIGNOFF_NETLIST`. The configuration lives outside `signoff/` because CI runs every configuration there. When the netlist holds the column, `gourd::slicerun` leaves out the column's schematic and the nodeset, gives the column's inner nets their flat names and instantiates `slice_core` with `bitline_wire=0`. The slice's 6 fF bitline estimate is therefore not added on top of the drawn wire. Every deck bench instantiates the slice without the parameter and keeps the 6 fF. `checkerboard` (both of its runs), `monpower` and `loading` at tt (`signoff sim signoff/gourd.toml BENCH --corner tt`) give byte-identical ngspice logs on commit 3682c9e and after the change.

| Target | What it runs |
|---|---|
| `make extracted-reads` | the reads bench at tt and ss_cold on the extraction |
| `make wire-scale F=f BITLINE=b` | the reads bench and the trip search at tt and ss_cold on a copy whose monitor wire is scaled by f and whose bitline wire by b (`WIRE_BENCHES=wire_trip` runs the search alone) |
| `make wire-report` | the toggling wire of one column, the scale that brings it to the budget, and the heaviest monitor nets |
| `make extracted-monpower` | the monitor power bench at tt on the extraction |

All four draw the column first (`make gds`). On the extraction a trip trial (two cycles) takes about 1 minute of one core at tt and a reads run (four cycles) about 1.7 minutes, so `make extracted-reads` takes about 5 minutes on two cores and `make wire-scale` about 12.

## Reads bench

`benches/extracted/reads.tcl` writes 0 into the critical cell, reads it, writes 1 and reads it, and stops 1.1 ns after the last capture. It runs this at scale 1.0 (healthy reads) and searches the degraded cell's scale for a 0-read fall of 3.0 times the healthy fall (regula falsi from 1.0 to 4.0, 3 % tolerance). For every read it prints Q, ERR, the 80 % to 30 % fall, the differential at SAE and, measured from the capture (the falling edge of ECLK, negative before it), the rise of FLAG_T and FLAG_C and of the deadline nets. The deadline nets are one list at the top of the bench; on the present design they are DONE_T and DONE_C, one of which must rise before the capture. A probed net that the extracted column does not hold stops the bench with an error naming it. The bench also prints the first rise and fall of the detectors' outputs, LOW, the error register's `same` and `errb`, both pulse detectors' replicas, low-point copies and `passed`, and the sense amplifier's latch, for diagnosis. That trace list names the present design's inner nets and must follow a redesign, as the deadline list does.

## Monitor wire

The monitor's own nets are every net inside the two transition detectors, the two pulse detectors and the error register (flat names starting `xdetect_t_`, `xdetect_c_`, `xpulse_t_`, `xpulse_c_` and `xerr_`), and the nets between them: `pulse_t`, `pulse_c`, `low_t`, `low_c`, `flag_t` and `flag_c` and `done_t`, `done_c`. ERR, the strobes and the supplies are not the monitor's own. BL, BLB, MBL and MBLB are held.

`gourd::wire` scales the column's extracted capacitors for `make wire-scale`. A capacitor is multiplied by f when it touches a monitor net and no held net, so a coupling capacitor between a monitor net and a strobe or a supply scales, and one between a monitor net and a bitline keeps its value, because the trip ratio moves as 1/C_BL and the bitline has its own budget. The bench writes the scaled copy into its run folder and hands it to the slice in place of signoff's netlist. signoff's own `extracted = "path"` key would take the copy as the column's netlist, but it refuses a netlist with less than half of Magic's capacitance, and the budget case is far below that.

The toggling wire of one column is the sum of the total capacitance of every monitor net and of ARM, CLR and ECLK. A coupling capacitor counts once for each counted net it touches, as each of them charges it. On the present drawing of the monitor with DONE (`make wire-report`, and printed again by every `make wire-scale` run, commit 0b092fa, extracted layout):

| Quantity | Value |
|---|---|
| Monitor and strobe nets counted | 182 |
| Toggling wire | 1,211.8 fF |
| Of it, on capacitors that the scaling holds (strobes to strobes, supplies and other nets) | 39.1 fF |
| Budget | 55 fF |
| Scale f that brings the toggling wire to the budget | 0.0136 |

The heaviest nets are CLR (50.2 fF), LOW_C (34.6), the two first replicas (32.1 and 29.6), the second replicas (26.6 and 25.3), the pulse detectors' clear buffers (26.1 and 25.7), ARM (23.4), FLAG_T (23.0), LOW_T (22.8) and PULSE_C (21.9). On the monitor with the error register's LOW path the drawing carried 962.1 fF with 33.3 fF held (commit f46cca0, f = 0.0234); the doubled copies, DONE gates and held-on skew added rows and wire.

## Bitline wire

The drawn bitlines carry 21.2 fF (BL with MBL) and 21.4 fF (BLB with MBLB) of wire over the schematic's devices, so a bitline is about 35 fF against the 23 fF (17 fF of devices and the slice's 6 fF estimate) on which the replicas were sized, and the trip ratio scales as 1/C_BL (note Drawn column heavier than its schematic, `bitline_capacitance` in `signoff/pending`). The scaling therefore takes a second factor for the bitlines' own wire (`--at bitline_scale=`, `BITLINE=` in `make wire-scale`). A factor of 0.28 leaves 5.94 fF on BL and 6.00 fF on BLB, the slice's estimate, which separates the monitor's wire from the bitline's. The budget case below is run that way, and once with the bitlines as drawn.

## Results on the hand-drawn column

The column is now assembled from the hand-drawn blocks (note Drawn column): bitlines of 23.7 to 24.7 fF over the five corners, 8.9 fF of it wire, against the 23 fF that the replicas were sized for, and 450.5 fF of toggling monitor wire a column, with 19.6 fF of it held, so the wire report's budget scale is f = 0.0822. Runs on commit 8210e17, extracted layout, with the bitlines as drawn.

### Budget case

    signoff sim benches/extracted/extracted.toml wire_reads wire_trip --corner tt,ss_cold --at wire_scale=0.0822 --at bitline_scale=1 -j 2

| Corner | Read | Scale | Fall (ns) | Fall ratio | dV at SAE (mV) | Q | ERR | FLAG of the side that fell | DONE of that side |
|---|---|---|---|---|---|---|---|---|---|
| tt | healthy 0 | 1.0 | 0.398 | 1 | 492 | 0 | 0 | never | -3.47 |
| tt | healthy 1 | 1.0 | 0.402 | 1 | 479 | 1 | 0 | never | -3.46 |
| tt | slow 0 | 3.32 | 1.218 | 3.06 | 161 | 0 | 1 | -2.59 | -2.29 |
| tt | slow 1 | 3.32 | 1.217 | 3.03 | 149 | 1 | 1 | -2.58 | -2.27 |
| ss_cold | healthy 0 | 1.0 | 0.377 | 1 | 531 | 0 | 0 | never | -2.99 |
| ss_cold | healthy 1 | 1.0 | 0.383 | 1 | 516 | 1 | 0 | never | -2.98 |
| ss_cold | slow 0 | 2.77 | 1.135 | 3.01 | 185 | 0 | 1 | -2.05 | -1.75 |
| ss_cold | slow 1 | 2.77 | 1.134 | 2.96 | 173 | 1 | 1 | -2.04 | -1.75 |

With the monitor's wire at its budget and the bitlines as drawn, no healthy read is flagged, every 3x read is flagged by FLAG 2.04 ns or more before the capture with DONE 1.75 ns or more before it, and every read returns the right value, at tt and ss_cold.

The trip search at f and at 2f (`--at wire_scale=0.1644`, wire_trip alone):

| f | Toggling wire, fF | Corner | Trip ratio, BL / BLB | Worse | Raised by |
|---|---|---|---|---|---|
| 0.0822 | 55.0 | tt | 1.65 / 1.64 | 1.64 | FLAG, both |
| 0.0822 | 55.0 | ss_cold | **1.49** / 1.62 | **1.49** | FLAG, both |
| 0.1644 | 90.4 | tt | 1.93 / 1.87 | 1.87 | FLAG, both |
| 0.1644 | 90.4 | ss_cold | 1.93 / 1.87 | 1.87 | FLAG, both |

In the budget case the read of 0 at ss_cold trips at 1.49, just below the specification's 1.5, and both corners sit below the aim of 1.7 to 2.4. The bitline is about 5 % heavier than the replicas were sized for, which lowers the ratio by about 0.1 through 1/C_BL, and the replicas have not been resized on the drawn bitline. Doubling the monitor's wire raises the ratio by 0.23 to 0.44, against the architecture's limit of 0.15, so the monitor's wire still sets its threshold (note Read of 1 trip ratio moves with the monitor's wire). The two sides now move together, as mirror images should.

### The drawing as it is

`signoff sim benches/extracted/extracted.toml reads --corner tt,ss_cold -j 2` and the trip search with f = 1:

| Corner | Read | Fall (ns) | Q | ERR | FLAG | DONE of the side that fell |
|---|---|---|---|---|---|---|
| tt | healthy 0 | 0.393 | 0 | **1** | never | never |
| tt | healthy 1 | 0.396 | 1 | **1** | never | never |
| tt | slow 0 (3.05x) | 1.195 | 0 | 1 | never | -0.52 |
| tt | slow 1 (3.01x) | 1.195 | 1 | 1 | never | -0.51 |
| ss_cold | healthy 0 | 0.377 | 0 | **1** | never | never |
| ss_cold | healthy 1 | 0.382 | 1 | 0 | never | never |
| ss_cold | slow 0 (3.00x) | 1.131 | 0 | 1 | never | never |
| ss_cold | slow 1 (2.96x) | 1.130 | 1 | **0** | never | never |

With its full wire the monitor does not work. In the healthy reads at tt no PULSE rises at all, because the transition detector's short pulse does not survive the wire on its stages (3.7 fF on PULSE, 1.7 to 3.7 fF on the first stages' outputs, note Hand-drawn monitor). The 3x reads give a pulse but never set FLAG. The trip search finds the healthy cell flagged at tt, and at ss_cold no cell flagged up to scale 4.0 (1.52 ns, 4.0 times the healthy fall) in its trials. Every read returns the right value; the wrong 3x read of the row-packed drawing is gone. `monpower` on this extraction gives 9.93 uW per bitline at tt (168.7 fJ on the column's VDDM and one sixteenth of 476.9 fJ in the drivers), lower than the schematic's 11.64 uW only because the monitors never start in the healthy reads of that bench.

## Results on the row-packed drawing

All runs on commit 0b092fa (the monitor with DONE, whose cells are those of commit cf9b8f1), extracted layout, with at most eight ngspice runs at a time on the machine. Times are from the capture (the falling edge of ECLK), negative before it, and "never" means that the edge did not come before the run ended, 1.1 ns after the capture.

### Budget case

The wire report's scale, 0.0136, brings the toggling wire to 55 fF with the bitlines as drawn. With the bitlines' wire at 0.28, the monitor nets' coupling to the bitlines shrinks with it, and the same f leaves 47.6 fF, so the budget case with the bitlines at the slice's estimate is f = 0.0199, which leaves 55.0 fF (printed by the bench as `toggling_wire_scaled_ff`). Both were run, the second as

    signoff sim benches/extracted/extracted.toml wire_reads wire_trip --corner tt,ss_cold --at wire_scale=0.0199 --at bitline_scale=0.28 -j 2

and the first with `--at wire_scale=0.0136`. The reads at f = 0.0199:

| Corner | Read | Scale | Fall (ns) | Fall ratio | dV at SAE (mV) | Q | ERR | FLAG of the side that fell | DONE_T | DONE_C |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | healthy 0 | 1.0 | 0.344 | 1 | 532 | 0 | 0 | never | -3.63 | never |
| tt | healthy 1 | 1.0 | 0.345 | 1 | 534 | 1 | 0 | never | never | -3.62 |
| tt | slow 0 | 3.44 | 1.051 | 3.05 | 165 | 0 | 1 | -2.81 | -2.58 | never |
| tt | slow 1 | 3.44 | 1.052 | 3.05 | 166 | 1 | 1 | -2.82 | never | -2.58 |
| ss_cold | healthy 0 | 1.0 | 0.326 | 1 | 576 | 0 | 0 | never | -3.23 | never |
| ss_cold | healthy 1 | 1.0 | 0.326 | 1 | 575 | 1 | 0 | never | never | -3.23 |
| ss_cold | slow 0 | 2.82 | 0.980 | 3.01 | 193 | 0 | 1 | -2.34 | -2.15 | never |
| ss_cold | slow 1 | 2.82 | 0.982 | 3.01 | 192 | 1 | 1 | -2.39 | never | -2.13 |

In the budget case at tt and ss_cold no healthy read is flagged, every 3x read is flagged by FLAG 2.34 ns or more before the capture, its DONE rises 2.13 ns or more before it, and every read returns the right value. The healthy reads' DONE rises 3.23 ns or more before the capture and falls again 0.80 ns (tt) and 1.37 ns (ss_cold) after it, once the precharge has lifted LOW. At f = 0.0136 the reads give the same Q and ERR in every read, with FLAG 2.39 ns and DONE 2.18 ns or more ahead of the capture in the 3x reads.

The trip search at f and at 2f (wire_trip alone at 2f, same commit):

| f | Toggling wire, fF | Corner | Trip ratio, BL / BLB | Worse | Raised by | Trials |
|---|---|---|---|---|---|---|
| 0.0136 | 47.6 | tt | 1.79 / 1.62 | 1.62 | FLAG, both | 12 |
| 0.0136 | 47.6 | ss_cold | 1.79 / 1.62 | 1.62 | FLAG, both | 11 |
| 0.0199 | 55.0 | tt | 1.79 / 1.62 | 1.62 | FLAG, both | 12 |
| 0.0199 | 55.0 | ss_cold | 1.79 / 1.62 | 1.62 | FLAG, both | 11 |
| 0.0272 | 63.6 | tt | 1.87 / 1.69 | 1.69 | FLAG, both | 11 |
| 0.0272 | 63.6 | ss_cold | 1.79 / 1.62 | 1.62 | FLAG, both | 11 |
| 0.0398 | 78.3 | tt | 1.79 / 1.91 | 1.79 | FLAG, both | 11 |
| 0.0398 | 78.3 | ss_cold | 1.79 / 1.79 | 1.79 | FLAG, both | 10 |

The read of 0 (BL) holds its ratio within 0.08 over every f that was run. The read of 1 (BLB) does not. From f = 0.0136 to 0.0272 it moves by 0.07 at tt and by less than 0.01 at ss_cold, inside the architecture's limit of 0.15 for a doubled wire. From the budget case with the bitlines at the slice's estimate, f = 0.0199, to twice it, 0.0398, it moves by 0.29 at tt (1.62 to 1.91: scale 1.75 was flagged at 0.0199 and 1.9 was not flagged at 0.0398) and by 0.17 at ss_cold (1.62 to 1.79), so the worse of the two sides moves by 0.17 at both corners, and that case misses the limit (note Read of 1 trip ratio moves with the monitor's wire). Every ratio is inside 1.5 to 2.7. In the budget case the read of 1 trips at 1.62, below the aim of 1.7 to 2.4 and 0.17 below the read of 0, where the schematic's two sides are within 0.1 of each other. The two sides carry their own drawn wire: PULSE_C carries 21.9 fF on the drawing against less than 11 fF on PULSE_T, and LOW_C 34.6 fF against 22.8 fF on LOW_T. Which net moves the read of 1 was not split by a run.

With the monitor's wire at f = 0.0136 (55 fF of toggling wire this way) and the bitlines as drawn (`--at bitline_scale=1`, wire_reads and wire_trip, same commit), the monitor flags healthy reads, as the 1/C_BL scaling predicts for a bitline about 1.5 times the one the replicas were sized for:

| Corner | Read | Scale | Fall (ns) | Q | ERR | FLAG of the side that fell | DONE of that side |
|---|---|---|---|---|---|---|---|
| tt | healthy 0 | 1.0 | 0.548 | 0 | 0 | never | -3.23 |
| tt | healthy 1 | 1.0 | 0.554 | 1 | **1** | -3.32 | -3.19 |
| tt | slow 0 | 3.10 | 1.670 | **1** | 1 | -2.12 | -1.70 |
| tt | slow 1 | 3.10 | 1.670 | 1 | 1 | -2.24 | -1.68 |
| ss_cold | healthy 0 | 1.0 | 0.564 | 0 | **1** | -2.81 | -2.68 |
| ss_cold | healthy 1 | 1.0 | 0.560 | 1 | **1** | -2.90 | -2.62 |
| ss_cold | slow 0 | 2.98 | 1.679 | 0 | 1 | -1.29 | -0.74 |
| ss_cold | slow 1 | 2.98 | 1.705 | 1 | 1 | -1.45 | -0.72 |

The trip search there has no ratio: at ss_cold the healthy cell is already flagged, and at tt the read of 0 is unflagged at scale 1.0 (fall 0.548 ns) and flagged at 1.15 (0.634 ns), a ratio of about 1.08, before the search's check at scale 4.0 reads the 0 back as 1. The monitor therefore needs the bitline that its replicas are sized for, the `bitline_capacitance` row, as well as its own wire budget.

### The drawing as it is

f = 1 and the bitlines as drawn (`signoff sim benches/extracted/extracted.toml reads --corner tt,ss_cold -j 1`, the same command as `make extracted-reads`):

| Corner | Read | Scale | Fall (ns) | Fall ratio | dV at SAE (mV) | Q | ERR | FLAG_T | FLAG_C | DONE_T | DONE_C |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | healthy 0 | 1.0 | 0.544 | 1 | 313 | 0 | 1 | never | never | never | never |
| tt | healthy 1 | 1.0 | 0.546 | 1 | 315 | 1 | 1 | never | never | never | never |
| tt | slow 0 | 3.11 | 1.644 | 3.02 | 103 | **1** | 1 | never | never | never | never |
| tt | slow 1 | 3.11 | 1.654 | 3.03 | 104 | 1 | 1 | never | never | never | never |
| ss_cold | healthy 0 | 1.0 | 0.568 | 1 | 337 | 0 | 1 | never | never | never | never |
| ss_cold | healthy 1 | 1.0 | 0.564 | 1 | 337 | 1 | 0 | never | never | never | never |
| ss_cold | slow 0 | 3.03 | 1.697 | 2.99 | 103 | 0 | 1 | never | never | never | never |
| ss_cold | slow 1 | 3.03 | 1.713 | 3.03 | 103 | 1 | 0 | never | never | never | never |

On the drawing as it is no DONE and no FLAG rises before the capture in any read. In the 3x read of 0 at tt the first replica passes V_L only 0.75 ns before the capture, so the second replica, started behind it, cannot reach V_H, and in the healthy reads no replica edge was seen at all. The reads of 1 at ss_cold give ERR 0 with neither DONE risen, where the completion term should give 1: the register's `errb` did not fall in them, and the traces do not show why; this was not followed further. The 3x read of 0 at tt again returns 1 with 103 mV of correctly signed differential (note Wrong 3x read on the extraction). These results are recorded; the function is required only with the monitor's wire at its budget.

### Monitor power

`monpower` on the drawing as it is (`make extracted-monpower`, commit 0b092fa, extracted layout, tt) gives 17.97 uW per bitline, 35.93 uW per column: 324.6 fJ on the column's VDDM and one sixteenth of the 556.4 fJ that the ARM, CLR and ECLK drivers take for 16 columns of the drawing's strobe wire. The schematic gives 11.65 uW per bitline at tt (note Monitor power). The monitor power of the budget case was not run.

## The monitor with the error register's LOW path

The results below are of the monitor before DONE, whose error register ended its deadline through a chain of stacked stages and a replica matched to the pulse detector (`none` below is that deadline). They are the failure that the completion term replaced, kept as its record.

### The drawing as it was

Extracted layout, `make extracted-reads` on commit 6bf9a56, repeated by `make wire-scale F=1` on commit f46cca0 with the same figures and the differential at SAE. Times are from the capture, and "never" means that the edge did not come before the run ended, 1.1 ns after the capture.

| Corner | Read | Scale | Fall (ns) | Fall ratio | dV at SAE (mV) | Q | ERR | FLAG_T | FLAG_C | `none` falls |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | healthy 0 | 1.0 | 0.544 | 1 | 310 | 0 | 1 | never | never | never |
| tt | healthy 1 | 1.0 | 0.560 | 1 | 302 | 1 | 1 | never | never | never |
| tt | slow 0 | 3.19 | 1.661 | 3.05 | 99 | **1** | 1 | never | never | never |
| tt | slow 1 | 3.19 | 1.726 | 3.08 | 98 | 1 | 1 | never | never | never |
| ss_cold | healthy 0 | 1.0 | 0.559 | 1 | 333 | 0 | 1 | never | never | never |
| ss_cold | healthy 1 | 1.0 | 0.573 | 1 | 322 | 1 | 1 | never | never | never |
| ss_cold | slow 0 | 2.98 | 1.664 | 2.98 | 103 | 0 | 1 | never | never | never |
| ss_cold | slow 1 | 2.98 | 1.724 | 3.01 | 101 | 1 | 1 | never | never | never |

On the extraction the monitor reports nothing but its deadline. Every read, healthy or slow, raises ERR, because `none` never falls: the error register's LOW path does not end before the capture (note Error register's LOW path late on the extraction). Neither flag sets in any read, including the 3x reads (note Flag path late on the extraction). The 3x read of a 0 at tt returns 1 with 99 mV of correctly signed differential at SAE (note Wrong 3x read on the extraction). The healthy fall is 0.544 ns at tt against 0.369 ns on the schematic with its 6 fF estimate, because the drawn bitline carries 34.3 fF (note Drawn column heavier than its schematic).

The trip search on the same extraction stops at its first trial at both corners (`make wire-scale F=1 WIRE_BENCHES=wire_trip`, part of the run above): the healthy cell already raises ERR, so there is no trip ratio.

### Scaled wire

The same reads with the monitor's own wire scaled to the budget case, f = 0.0234, which leaves 55.0 fF of toggling wire (`make wire-scale F=0.0234` on commit f46cca0, extracted layout with scaled monitor wire):

| Corner | Read | Scale | Fall (ns) | Fall ratio | dV at SAE (mV) | Q | ERR | FLAG_T | FLAG_C | `none` falls |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | healthy 0 | 1.0 | 0.551 | 1 | 310 | 0 | 0 | never | never | -2.41 |
| tt | healthy 1 | 1.0 | 0.556 | 1 | 305 | 1 | **1** | never | -2.70 | -2.31 |
| tt | slow 0 | 3.25 | 1.672 | 3.03 | 98 | **1** | 1 | -1.65 | never | -0.89 |
| tt | slow 1 | 3.25 | 1.725 | 3.11 | 98 | 1 | 1 | never | -1.69 | -0.76 |
| ss_cold | healthy 0 | 1.0 | 0.561 | 1 | 333 | 0 | **1** | -1.77 | never | -1.36 |
| ss_cold | healthy 1 | 1.0 | 0.570 | 1 | 325 | 1 | **1** | never | -1.80 | -1.19 |
| ss_cold | slow 0 | 2.99 | 1.684 | 3.00 | 103 | 0 | 1 | -0.32 | never | never |
| ss_cold | slow 1 | 2.99 | 1.706 | 2.99 | 102 | 1 | 1 | never | -0.38 | never |

With its wire near the budget, the error register's LOW path ends before the capture in every healthy read, and the flags set in every 3x read, 1.65 to 1.69 ns before the capture at tt and 0.32 to 0.38 ns before it at ss_cold (the budget asks for 0.5 ns). The monitor is now too eager, not too late. It flags the healthy read of 1 at tt and both healthy reads at ss_cold, because the healthy fall on the drawn bitline (34.3 fF) is 0.551 ns at tt, 1.49 times the schematic's 0.369 ns on which the replicas were sized, and the bitline's wire is held in the scaling. The read of a 0 at 3x still returns 1 at tt, so that failure does not come from the monitor's wire.

The trip search at f = 0.0234 (same run) gives no ratio. At ss_cold the healthy cell already raises ERR. At tt the read of 0 first raises ERR between scale 1.00 (fall 0.551 ns) and 1.15 (fall 0.634 ns), which is a ratio of about 1.08 by the search's own formula, and the search then stops, because its check of the highest scale, 4.0, reads the 0 back as 1.

The trip search was also run with the monitor's wire at twice the budget case, f = 0.0468 (`make wire-scale F=0.0468 WIRE_BENCHES=wire_trip` on commit 5abf84c). The search prints no ratio in any of the runs, so the table gives the bracket of its trials for the read of 0 and the ratio that the search's own formula (the mean of the bracket's falls over the healthy fall) gives for it. The read of 1 was never reached.

| f | Corner | Last unflagged scale (fall) | First flagged scale (fall) | Ratio of the bracket | Why the search stopped |
|---|---|---|---|---|---|
| 1 | tt | | 1.00 (0.544 ns) | | healthy cell flagged |
| 1 | ss_cold | | 1.00 (0.559 ns) | | healthy cell flagged |
| 0.0234 | tt | 1.00 (0.551 ns) | 1.15 (0.634 ns) | 1.08 | scale 4.0 reads the 0 back as 1 |
| 0.0234 | ss_cold | | 1.00 (0.560 ns) | | healthy cell flagged |
| 0.0468 | tt | 1.15 (0.634 ns) | 1.225 (0.675 ns) | 1.19 | scale 4.0 reads the 0 back as 1 |
| 0.0468 | ss_cold | 1.00 (0.560 ns) | 1.15 (0.651 ns) | 1.08 | scale 4.0 reads the 0 back as 1 |

The reads at f = 0.0468 (`signoff sim benches/extracted/extracted.toml wire_reads --corner tt,ss_cold --at wire_scale=0.0468 -j 1` on commit 6b3ffbc) give the same pattern as the budget case. The slow reads scale to 3.25 at tt and 2.98 at ss_cold.

| Corner | Read | Q | ERR | FLAG of the side that fell (ns) | `none` falls (ns) |
|---|---|---|---|---|---|
| tt | healthy 0 | 0 | 0 | never | -2.29 |
| tt | healthy 1 | 1 | **1** | -2.61 | -2.19 |
| tt | slow 0 | **1** | 1 | -1.56 | -0.78 |
| tt | slow 1 | 1 | 1 | -1.58 | -0.63 |
| ss_cold | healthy 0 | 0 | **1** | -1.64 | -1.17 |
| ss_cold | healthy 1 | 1 | **1** | -1.67 | -1.00 |
| ss_cold | slow 0 | 0 | 1 | -0.20 | never |
| ss_cold | slow 1 | 1 | 1 | -0.24 | never |

The healthy read of 0 at ss_cold is flagged here but not in the trip search's trial at the same scale. The two decks differ in that the reads bench changes WE and D for its next write 0.25 ns into the read's high phase, and the trial has no next cycle. We have not checked that this is what tips a monitor that sits at its trip point for a healthy cell.

Doubling the monitor's wire from the budget case raises the trip ratio of the read of 0 at tt from about 1.08 to about 1.19, and the two brackets do not overlap. At ss_cold it lifts the healthy cell just clear of the flag in the trial. Both ratios sit far below the 1.5 to 2.7 window because the replicas were sized for the schematic's bitline, so this drawing cannot show whether the monitor meets the 0.15 limit on wire sensitivity. That needs a monitor whose trip ratio is inside the window on the extraction.
