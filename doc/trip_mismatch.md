# Trip ratio under mismatch

The block trip search (`benches/blocks/trip_blocks.sp`, a degraded cell in row 15 of the slice's own column with both monitors and the error register, strobes from sources at the slice's timing) was run under 30 fixed-seed mismatch samples at each corner below. The figures come from the schematic, on commit 5343094, by

    make trip-mismatch

Each sample's ratio is the fall time at which FLAG first sets over that sample's own healthy fall. The specification's window is 1.5 to 2.7.

| Corner | Samples | Mean | Sigma | Mean + 3 sigma | Highest | Lowest | Outside 1.5 to 2.7 |
|---|---|---|---|---|---|---|---|
| tt | 30 | 2.116 | 0.262 | 2.902 | 2.534 (sample 15) | 1.560 (sample 28) | 0 |
| ss_cold | 30 | 2.301 | 0.514 | 3.841 | 3.227 (sample 1) | 0.674 (sample 28) | 7 |

The same runs give the LOW margin, the fall of the error register's `none` minus the rise of FLAG in a read just above the trip point. It must be positive, or a cell that passes V_L just before the capture can go unreported.

| Corner | Smallest LOW margin (ps) | Samples below 0 |
|---|---|---|
| tt | 149.0 (sample 25) | 0 |
| ss_cold | 94.0 (sample 25) | 0 |

This note is written by `tcl/trip_mismatch.tcl` from the run's `values.csv` and logs.
