# Trip ratio under mismatch

The block trip search (`benches/blocks/trip_blocks.sp`, a degraded cell in row 15 of the slice's own column with both monitors and the error register, strobes from sources at the slice's timing) was run under 30 fixed-seed mismatch samples at each corner below. The figures come from the schematic, on commit fe64a2c, by

    make trip-mismatch

Each sample's ratio is the fall time at which FLAG first sets over that sample's own healthy fall. The specification's window is 1.5 to 2.7.

| Corner | Samples | Mean | Sigma | Mean + 3 sigma | Highest | Lowest | Outside 1.5 to 2.7 |
|---|---|---|---|---|---|---|---|
| ss_cold | 29 | 2.238 | 0.338 | 3.253 | 2.924 (sample 15) | 1.606 (sample 18) | 5 |
| tt | 30 | 1.964 | 0.267 | 2.766 | 2.364 (sample 8) | 1.358 (sample 30) | 3 |

The same runs read a cell just above each sample's trip point, where FLAG sets at the end of the overlap, which is the latest set for a read. DONE must rise after FLAG, or the capture can see a decided read with no flag, and both must lead the capture at the falling edge.

| Corner | Smallest DONE after FLAG (ps) | Below 0 | Smallest DONE lead (ns) | Below 0 | Smallest FLAG lead (ns) | Below 0 |
|---|---|---|---|---|---|---|
| ss_cold | -138.6 (sample 24) | 18 | 0.738 (sample 15) | 0 | 0.741 (sample 6) | 0 |
| tt | -21.9 (sample 15) | 5 | 1.839 (sample 15) | 0 | 1.817 (sample 15) | 0 |

This note is written by `tcl/trip_mismatch.tcl` from the run's `values.csv` and logs.

The search found no trip point inside its scale range of 1.3 to 3.9 for ss_cold sample 30 (no trip point between scales 1.3 to 3.9). Such a sample counts as outside 1.5 to 2.7, and the other columns of its corner hold only the samples with a measured trip point.
