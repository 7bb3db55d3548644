# Slice operating point failed at ss_cold

After the control and row decoder were resized for the enlarged cell, the checkerboard at ss_cold (schematic, `signoff sim signoff/gourd.toml checkerboard --corner ss_cold`) stopped before the first timestep: dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice reported 'Transient op failed, timestep too small' on node clk. At -40 C and 1.08 V many nodes of the latches and the replica wordline sit in deep subthreshold, and the Newton iteration found no path to a solution.

Fix: every slice bench runs with `.options rshunt=1e12`, a 1 TOhm resistor from each node to ground, after which dynamic gmin stepping completes. At 1.08 V it draws about 1 pA a node, far below any current that a bench measures. The leakage bench, which converged without it, runs without it so that its figure carries none of that current.
