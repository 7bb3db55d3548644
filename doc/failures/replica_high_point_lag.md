# High-point stage lag left uncancelled

Delaying PULSE by copies of the high-point path and the armed-pulse gates, with the copies driven by PULSE's own sharp edge, does not cancel the high-point first stage. On a slow bitline that stage switches well after the input passes V_H: 117 ps at tt and 204 ps at ss_cold on a cell of scale 2, against a trip window k T_h of 139 ps and 108 ps. The copy on a sharp edge switched in a few tens of picoseconds, so the residue was worth 0.9 of the trip ratio at tt and 2.9 at ss_cold (measured with a debug deck on the blocks, schematic).

The fix is to let a second replica bitline, started by the falling edge of PULSE and discharging from VDD at the trip slope, drive the copy of the high-point path. Its first stage then lags by the same amount as the detector's at the trip point.
