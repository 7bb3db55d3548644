# Trip ratio under mismatch

The block trip search (`benches/blocks/trip_blocks.sp`, one detector, pulse detector and error register on a degraded cell's 25 fF bitline) was run under 30 fixed-seed mismatch samples at each corner below. The figures come from the schematic, on commit cc6e500, by

    make trip-mismatch

Each sample's ratio is the fall time at which FLAG first sets over that sample's own healthy fall. The specification's window is 1.5 to 2.7.

| Corner | Samples | Mean | Sigma | Mean + 3 sigma | Highest | Lowest | Outside 1.5 to 2.7 |
|---|---|---|---|---|---|---|---|
| tt | 30 | 2.017 | 0.198 | 2.611 | 2.430 (sample 25) | 1.647 (sample 2) | 0 |
| ss_cold | 30 | 2.323 | 0.431 | 3.615 | 3.332 (sample 7) | 1.531 (sample 13) | 6 |

The same runs give the LOW margin, the fall of the error register's `none` minus the rise of FLAG in a read just above the trip point. It must be positive, or a cell that passes V_L just before the capture can go unreported.

| Corner | Smallest LOW margin (ps) | Samples below 0 |
|---|---|---|
| tt | 65.5 (sample 5) | 0 |
| ss_cold | -134.0 (sample 25) | 1 |

This note is written by `tcl/trip_mismatch.tcl` from the run's `values.csv` and logs.
