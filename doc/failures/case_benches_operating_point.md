# Error register case benches ran on placeholder strobes at ss_cold

## Symptom

Every error register case bench first runs the strobe timing copy (`benches/blocks/err_timing.spice`) from its operating point and takes the strobe times from it. At ss_cold, with the benches as merged (commit 324cc88), dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice stopped with 'Transient op failed, timestep too small' on node lclk. The deck went on regardless: every measure of the timing run failed, each `alterparam` of a strobe time was skipped, and the case reads ran on the placeholder times written in the deck. They still printed figures (ERR, holds and leads), so the failure showed only as empty `copy_` lines in the log (`make err-capture`, schematic).

## Cause

The same as in the slice at ss_cold (note Slice operating point failed at ss_cold). At 1.08 V and -40 C the control block's latches and the replica wordline sit in deep subthreshold, and Newton iteration finds no path to a solution. In the first run tt, ff_hot, sf_hot, fs_cold and ff_low_hot converged, and the other corners were not reached before the change.

## Fix

The four case decks (`err_capture`, `err_cases`, `err_long_high`, `err_supplies`) now run with `.options rshunt=1e12`, as the slice benches do, and dynamic gmin stepping completes at ss_cold (commit 4b3957f). The shunt draws about 1 pA a node, which moves a floating bitline by a few microvolts in the 100 ns high phase. The reads after the timing run start from initial conditions and need no operating point.
