# Healthy read flagged when the precharge starts 300 ps early

## Symptom

The error register must capture a healthy read as ERR = 0 with PCHB's fall moved a few hundred picoseconds either side of the control block's time. With PCHB falling 300 ps earlier than the strobe timing copy gives, a healthy read of BL gave ERR = 1 at ff_hot and fs_cold (`err_capture`, `make err-capture`, schematic). At -150 ps and +300 ps it gave 0 at every corner that was run, and the 3x read gave 1 at every shift.

## Cause

The capture follows LCLK, and PCHB falls two gates after the replica detector while ECLK is four gates and the register's clock inverter behind it, so the precharge starts about 200 ps (ff_hot) to 420 ps (ss_cold) ahead of the capture. The rising bitline lifts the detector's LOW, which clears DONE, so `same` rises and `errb` falls. In the unshifted read DONE falls 61 ps (ff_hot) to 146 ps (ss_cold) after the capture and `errb` 148 to 365 ps after it. Moving PCHB 300 ps earlier brings DONE's fall 230 ps ahead of the capture at ff_hot, and `errb` then falls while the master is still open.

## Fix

None here. The case is a bench stress beyond the control block's own timing, which keeps the order at every corner that was run. A margin that holds against 300 ps of precharge skew needs DONE to be held until the capture (for example LOW's clear of DONE gated by ECLK), or the capture to move ahead of PCHB, and either is a change of the pulse detector or the control block.
