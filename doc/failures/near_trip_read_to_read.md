# Cell at the first flagged scale unflagged in one of four reads

## Symptom

The case bench's cell just above the trip point must be flagged in every read. On commit 0b092fa (`make err-reads`, schematic, note Error register cases) the first flagged scale of the bisection, 1.975 (fall 1.91 to 2.05 times the healthy fall), was read four times in a row: at fs_cold and ss_cold_bcs the first read and at fs_low the fourth gave ERR = 0, the other three gave 1. The other nine corners flagged all four reads.

## Cause

Not a race of FLAG against DONE at the capture. In the unflagged reads FLAG did not rise at all, and DONE rose 2.49 ns or more before the capture, so each of them was a decided read without a flag. In every flagged read FLAG led the capture by 1.69 ns or more. A cell at the first flagged scale sits within a few picoseconds of overlap of the monitor's own threshold, where the overlap gate sets the latch in some reads and not in others; the trials show the same, with reads of one trial at the same scale disagreeing at fs_cold, ss_cold_bcs and sf_hot. The bisection's last step is 0.125 in scale, about 0.1 in fall ratio, so its first flagged scale can lie inside that band. One step higher, at scale 2.1, all three reads of the trial were flagged at all twelve corners.

## Fix

None in the circuit. Both outcomes of a cell at 1.9 to 2.05 times the healthy fall lie inside the specification's window of 1.5 to 2.7, and the read returns the right value either way. The case stands as a listed miss of the bench's wording, under `err_register_review` in `signoff/pending`. The width of the band in fall ratio was not searched.
