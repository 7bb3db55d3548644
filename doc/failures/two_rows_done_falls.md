# Two selected rows read with ERR low

## Symptom

Two rows selected together drive BL and BLB at once, and the error register is meant to raise ERR because both DONEs rise. With two healthy cells (row a holding 0, row 14 holding 1) ERR was 0 at sf_hot and sf_high and 1 at the other ten corners. With row a's cell at a third of its widths ERR was 0 at eleven corners and 1 at sf_high (`make err-reads`, schematic). In every two-row read one cell flipped.

## Cause

A copy of the case deck's two-row read at sf_hot (not kept) timed the read against the capture. Both bitlines fall together, and both LOWs fall about 3.85 ns before the capture. BLB reaches 0.32 V, and 3.9 ns before the capture row 14's cell flips, because BL, at 0 V, pulls its stored 1 down through the access device. The flipped cell then pulls BLB back up to 0.92 V. DONE_C rises 2.27 ns before the capture but falls again 1.61 ns before it, once BLB has recovered past V_L and LOW_C has risen, because DONE follows LOW. DONE_T stays high, neither pulse (420 and 432 ps wide) set its flag, and ERR is 0. At tt the same read set both flags and ERR is 1. With a weaker row a, that cell flips instead, BLB alone completes and the read looks healthy.

## Fix

None here. DONE follows LOW so that an idle-bitline pulse that recovers never raises it, and the same rule drops DONE when a flipped cell lifts its bitline. Double selection is a fault of the decoder, not of the bitline, and the datasheet does not claim that ERR reports it (design review R47).

The timings above are of commit 324cc88. On commit 0b092fa, after the held-on skew, the strobe drivers' sizing and the low-phase delay, the two healthy rows again give ERR = 0 at sf_hot and sf_high and 1 at the other ten corners, and the pair with a weak row a gives ERR = 0 at eleven corners (`make err-reads`, note Error register cases).
