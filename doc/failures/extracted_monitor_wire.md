# Monitor wire on the extraction

The drawn column's monitor nets carry several to tens of femtofarads each. Of its 189 own nets, 116 carry more than 2 fF and 54 more than 5 fF, and with ARM, CLR and ECLK the toggling wire of one column is 962 fF against the 55 fF budget (`make wire-report` on commit f46cca0, extracted layout; a coupling capacitor counts for each counted net it touches).

| Net | Wire (fF) |
|---|---|
| CLR | 44.9 |
| low_t | 30.9 |
| low_c | 30.3 |
| xpulse_c_clrb | 23.7 |
| xpulse_t_clrb | 23.3 |
| ARM | 19.6 |
| xpulse_c_repr | 19.6 |
| xpulse_t_repr | 19.4 |
| xpulse_t_repf | 19.3 |
| xpulse_c_repf | 18.1 |
| pulse_c | 18.1 |
| flag_t | 17.7 |
| xpulse_t_run | 14.4 |
| xerr_go | 13.8 |
| xpulse_c_run | 13.8 |
| flag_c | 13.6 |
| xpulse_t_doneb | 13.3 |
| xpulse_c_doneb | 12.8 |
| xerr_g1 | 11.6 |
| pulse_t | 11.1 |

The budget allows 0.5 fF on a threshold-setting stage's output, 1.2 fF on any other monitor net, 2 fF on PULSE, LOW and DONE and 8 fF on CLR, ARM and ECLK together. Scaling the monitor's own wire brings the column to the budget only at 0.0234 of its drawn value, because the strobes' own wire alone already takes 33.3 fF of the 55 fF.

## Cause

The column's monitor is placed in generic rows from the netlist, with a Metal2 stub from every terminal to a Metal3 track of its net, so every net gets its track, its stubs and its neighbours' coupling over the row's width (note Drawn column).

## Fix

A hand drawing of the monitor, each block one cluster with shared diffusion and each stage beside the gate it drives, and CLR, ARM and ECLK over a few rows. `make wire-report` must then print at most 55 fF.
