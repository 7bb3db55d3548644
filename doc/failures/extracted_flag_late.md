# Flag path late on the extraction

On the drawn column's extraction neither FLAG_T nor FLAG_C sets in any read, including a cell whose fall is 3.0 times the healthy one (`make extracted-reads` on commit 6bf9a56, extracted layout; times from the capture, from the bench's traces of the 3x read of 0).

| Corner | Fall ratio | PULSE_T rises | PULSE_T falls | First replica at half VDD | Its low-point copy ends (dlyb falls) | Second replica at half VDD | Its high-point copy ends (passed rises) | FLAG_T |
|---|---|---|---|---|---|---|---|---|
| tt | 3.05 | -2.22 ns | -1.09 ns | -0.85 ns | +1.25 ns | +0.28 ns | +0.92 ns | never |
| ss_cold | 2.98 | -1.00 ns | +0.40 ns | +0.73 ns | never | never | never | never |

At tt the low-point copy takes 2.10 ns from the first replica's half-VDD point to its end, and ends 0.33 ns after the high-point copy, so the overlap never opens, and both ends fall after the capture anyway. In the healthy read at tt the same copy takes 2.06 ns and ends 0.11 ns after the capture. At ss_cold the 3x pulse itself ends after the capture: the drawn bitline passes 80 % of VDD 1.67 ns after the clock rises and takes another 1.66 ns to 30 %.

## Cause

The copies no longer see the wire of the path they copy. The low-point copy's stages carry 4.5 fF (d1), 4.6 fF (d2) and 9.5 fF (d3) against 5.6, 1.8 and 4.9 fF on the detector's l1, l2 and l3, and its output stages dx and dlyb carry 7.0 and 8.8 fF. Each replica bitline carries about 19 fF of wire (repr 19.4, repf 19.3 fF in the BL monitor) on top of the load it was sized for, and the heavier bitline (34.3 fF drawn against 23 fF assumed) moves the pulse late in the cycle.

## Fix

Each threshold-setting stage drives only the gate beside it, each copy is drawn beside the path it copies with the same wire, and the replica's wire is counted in its sizing against the drawn bitline. Then `make extracted-reads` must show FLAG set in every 3x read and `make wire-scale F=1` and `F=2` a trip ratio that moves by at most 0.15.
