# Long high-phase bench stopped at ff_hot

## Symptom

`make err-long-high` on commit 0b092fa stopped at ff_hot: the transient of the first dead-cell read ended 1.39 ns into the run with "Timestep too small", trouble with node `tclk` (the strobe timing copy's clock input, idle in that run), so no figure of the dead reads came out and the target failed. The healthy reads before it and the whole run at ff_cold completed. The same deck had run at both corners on commit 4b3957f, before the strobe drivers were sized for the column's loads.

## Cause

A numerical stop, not a circuit fault. Copies of the deck with only the dead reads (not kept) showed it depends on the step: with reltol 1e-4 and the 100 ps step the read as stored passed and the read with the cells inverted stopped at the same place, 1.40 ns; with reltol 1e-3 and a 50 ps step both passed, ERR = 1 with both DONEs and both FLAGs low at the capture.

## Fix

The deck's four reads take a 50 ps step (`benches/blocks/err_long_high.sp`). The bench only; no circuit changed.
