# Loading bench lost its operating point at fs_cold

The loading bench holds two slices, one with and one without the monitors on its bitlines. Run at fs_cold with its first settings (`.options method=gear reltol=1e-4 rshunt=1e12`, `tran 10p`), dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice stopped with 'Transient op failed, timestep too small' on node clk (`signoff sim signoff/gourd.toml loading --corner fs_cold`, schematic). The row is judged at tt only, so sign-off never ran that corner.

Fix: none was needed in the circuit. With the shorter settings (reltol 3e-4 and a 100 ps step) the operating point converged at fs_cold and the bench gave increase_pct = 3.309. The failure is an operating-point search that happens to miss at one tolerance, so a change of tolerance can bring it back, and every deck change must be run once at fs_cold before it lands.
