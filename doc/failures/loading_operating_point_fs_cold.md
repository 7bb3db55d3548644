# Loading bench lost its operating point at fs_cold

The loading bench holds two slices, one with and one without the monitors on its bitlines. Run at fs_cold with its first settings (`.options method=gear reltol=1e-4 rshunt=1e12`, `tran 10p`), dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice stopped with 'Transient op failed, timestep too small' on node clk (`signoff sim signoff/gourd.toml loading --corner fs_cold`, schematic). The row is judged at tt only, so sign-off never ran that corner.

With reltol 3e-4 and a 100 ps step the operating point converged at fs_cold (increase_pct = 3.309), but the same change moved increase_pct at tt by 1.07 %, so the bench keeps reltol 1e-4 with the 100 ps step, and with those settings the operating point fails at fs_cold as before.

Fix: none yet. The failure does not reach sign-off, because the row is judged at tt only, where the bench converges. A run of the loading bench at a cold corner needs an operating-point aid that leaves the transient alone (gmin or source stepping options), which has not been tried.
