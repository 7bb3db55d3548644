# Larger detector first stages broke the loading row

## Symptom

To cut the trip ratio's mismatch at ss_cold, the detector's first stages were enlarged to a 0.4/0.3 um PMOS against four stacked 0.25/0.13 um NMOS (high point) and a 0.5/0.3 um NMOS against three stacked 0.2/0.13 um PMOS (low point), with the copies in the pulse detector at the same sizes. Their gate area per bitline rose from 0.27 to 0.48 um2. The loading bench gave an access increase of 4.75 % at tt against the 4 % budget, and the healthy fall on the block trip search grew from 352 to 379 ps at tt.

The loading figure comes from a copy of `benches/loading.sp` without its operating-point guess, run as `signoff sim` at tt on the schematic. The guess in the project (`benches/nodeset_loading.spice`) still names the nodes of the error register as it was before its redesign, and ngspice stops on it. The copy gives 2.86 % on the design before this work, the figure in the README.

## Cause

The loading moves by about 9 % of access time per um2 of first-stage gate on the bitline (2.86 % at 0.27 um2, 4.75 % at 0.48 um2), so the 4 % budget allows about 0.39 um2. The 6 fF input budget is not the binding limit.

## Fix

The first stages were cut back to 0.38 um2: a 0.35/0.3 um PMOS against three 0.2/0.13 um NMOS, and a 0.3/0.4 um NMOS against three 0.2/0.13 um PMOS. The same copy of the loading bench gave 3.59 %. The area goes to the stacks of the high-point stage and to the long NMOS of the low-point stage, which set the switching points in weak inversion at ss_cold.
