# Cell just above the second read's trip point unflagged in later reads

## Symptom

The case bench bisects the critical cell's scale for the first flagged one and then reads that cell four times in a row, each read to be flagged. With the search judged on the second read after the bench's start (commit 4b3957f, `make err-reads`, schematic), the cell was flagged in reads 1 and 2 and not in reads 3 and 4 at ss_cold and ff_low_hot, only in read 2 at ff_hot, and in reads 2 to 4 at ss_cold_bcs. At the other eight corners it was flagged in all four reads. No unflagged read had a late DONE: DONE rose 2.05 ns or more before the capture in each of them, so ERR was 0 through a clean read, not through a race of FLAG and DONE.

## Cause

Copies of the case deck (not kept) read the bench's cell four times at ss_cold (scale 1.975) and ff_hot (2.475) and timed each read. The bitline fall was the same in every read (728.6 to 729.9 ps at ss_cold), but the first replica's delay rose by 4.6 ps between the second and third reads at ss_cold (1697.4 to 1702.0 ps), and the window in which the overlap gate sets shrank from 128.2 to 125.8 ps. The replicas' rest level after the charge share fell by 0.3 mV (ss_cold) and 1.6 mV (ff_hot) over the first reads. From the third read on, every figure repeats to the picosecond. The bisection's last step is 0.125 in scale, about 0.1 in fall ratio, so a cell just above the second read's trip point can lie just below the settled one.

## Fix

The bench now judges each trial on the third read and prints the first two as well (commit 70a5f2d), so the cell it reads four times is just above the settled trip point. The first two reads after the bench's start are not power-up, which the start-up bench covers.
