# Parallel copies in place of the gate capacitor raised the trip ratio at ss_cold

## Symptom

The first stages of both copies and both loads in the pulse detector were drawn twice in parallel at the detector's sizes, sharing their stack nodes, with a load-only second stage on each doubled output. The added gate area on each replica (0.38 um2) equalled that of its NMOS gate capacitor, so the capacitor was removed to hold the replica's load. The block trip search (`signoff sim benches/blocks/blocks.toml trip_blocks --corner tt,ss_cold`, schematic) gave 2.31 at tt and 2.86 at ss_cold, against 2.06 and 2.30 with single copies and the 0.62/0.62 um capacitor.

## Cause

The NMOS gate capacitor is depleted below Vtn, which is highest at ss_cold, so it loses charge in the window between V_H and V_L there and shortens D. The copies' gates do not: the low-point copy's PMOS stack turns on harder as the replica falls. Without the capacitor D grows most at ss_cold.

## Fix

The doubled copies were kept and the set-time skew lengthened from six to eight inverters, which takes gate delays out of D and moves ss_cold most.
