# Read of 1 trip ratio moves with the monitor's wire

## Symptom

On the present drawing's extraction with the bitlines' wire at the slice's 6 fF, the architecture's wire tolerance asks that doubling the monitor's wire from the budget case moves the trip ratio by at most 0.15. From f = 0.0199 (55 fF of toggling wire) to 0.0398 (78 fF) the read of 1 moved from 1.62 to 1.91 at tt and from 1.62 to 1.79 at ss_cold, and the worse of the two sides by 0.17 at both corners (`signoff sim benches/extracted/extracted.toml wire_trip --corner tt,ss_cold --at wire_scale=F --at bitline_scale=0.28`, commit 0b092fa, extracted layout, note Slice on the extracted column). The read of 0 moved by less than 0.01. From f = 0.0136 to 0.0272 the read of 1 moved by 0.07 at tt.

## Cause

Not split by a run. The two monitors are the same schematic, so the difference lies in their drawn wire, which the scaling multiplies: the drawing is a netlist-driven placement, and the nets of the BLB monitor differ from the BL monitor's, most visibly PULSE_C (21.9 fF against less than 11.4 fF on PULSE_T) and LOW_C (34.6 fF against 22.8 fF on LOW_T). In the budget case the read of 1 already trips 0.17 below the read of 0, and the extra wire brings it up to the read of 0's ratio, so the monitor of BLB has a wire-dependent offset that the BL monitor does not show.

## Fix

None on this drawing. The hand-drawn column is to give the two monitors mirror-image wire with each net inside its budget (0.5 fF on a threshold-setting stage's output, 2 fF on PULSE, LOW and DONE), and the doubled-wire run is to be repeated on its extraction. The miss stays under `column_layout` in `signoff/pending`.
