# Healthy read flagged with VDDM 0.24 V below VDD at ss -40 C

## Symptom

With VDD at 1.32 V and VDDM at 1.08 V at ss -40 C and the slice's 6 fF of bitline wire, a healthy read gave ERR = 1 with no flag set, because neither DONE rose (`make err-supplies`, commit e4b9968, schematic, `err_supplies` pair 2 at ss_cold), and again on commit 0b092fa with the present cells. The same pair on 13 fF of wire (pair 7), the opposite pair and every pair at ss_hot and ff_hot gave ERR = 0 for the healthy read and 1 for the 3.6x read.

## Cause

The healthy fall at that pair is 0.268 ns, so PULSE is only 152 to 158 ps wide, and the pulse detector's start latch on VDDM at 1.08 V and -40 C does not set from it. A copy of the case deck at ss_cold with `--at vdd=1.32 --at vddm=1.08` (four healthy reads, not kept) showed LOW falling and PULSE rising and falling in every read, while `run` peaked at 18 to 22 mV and the first replica fell no lower than 0.75 V from its 0.85 V rest. Neither replica starts, `passed` never rises, DONE stays low on both sides and the completion term raises ERR. On 13 fF of wire the fall is 0.345 ns and the pulse sets the latch.

The opposite case of design review R46, a nominal cell flagged in every read with VDD at 1.08 V and VDDM at 1.32 V on a 30 fF bitline at 105 C, did not appear in the same run. With VDD at 1.08 V, 13 fF of wire (about 30 fF of bitline) and VDDM at 1.08, 1.20, 1.26 and 1.32 V, the healthy read set no flag and gave ERR = 0 at ss_hot, ff_hot and ss_cold, with DONE 1.83 ns or more before the capture.

## Fix

None here. The architecture holds the healthy fall at 0.25 ns or more so that the pulse stays well above gate delays, and VDDM must be tied to VDD in use, as the datasheet states. The supplies bench keeps the pair, and the largest VDD over VDDM at which the start latch still sets at ss -40 C was not searched.
