# Healthy read flagged when the precharge starts 300 ps early

## Symptom

The error register must capture a healthy read as ERR = 0 with PCHB's fall moved a few hundred picoseconds either side of the control block's time. With PCHB falling 300 ps earlier than the strobe timing copy gives, a healthy read of BL gave ERR = 1 at ff_hot, fs_cold, ff_hot_wcs and ff_cold (`make err-capture`, commit e4b9968, schematic), and on the present cells at those four and sf_high (commit 0b092fa). At -150 ps and +300 ps it gave 0 at all twelve corners, and the 3x read gave 1 at every shift.

## Cause

ECLK follows LCLK, which falls once the replica wordline has fallen, and PCHB falls two gates after the replica detector, so the precharge starts 186 ps (ff_cold) to 424 ps (ss_cold) ahead of the capture (commit 0b092fa). The rising bitline lifts the detector's LOW, which clears DONE, so `same` rises and `errb` falls. In the unshifted healthy read DONE falls 55 ps (ff_cold) to 179 ps (ss_hot) after the capture, and `errb` 134 to 400 ps after it. Moved 300 ps earlier, DONE falls 197 to 240 ps ahead of the capture at the five corners where the read is flagged, and `errb` then falls while the master is still open. At -150 ps DONE falls up to 93 ps ahead of the capture (ff_cold) and ERR stays 0, because `errb` trails DONE by 79 ps (ff_cold) to 221 ps (ss_hot) in the unshifted read.

## Fix

None here. The case is a bench stress beyond the control block's own timing, which keeps the order at every corner and crossing. A margin that holds against 300 ps of precharge skew needs DONE to be held until the capture (for example LOW's clear of DONE gated by ECLK), or the capture to move ahead of PCHB, and either is a change of the pulse detector or the control block.
