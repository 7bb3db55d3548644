# Detector bench lost its operating point at ss_cold

The detector bench's ramp run started from an operating point. With the replica's shared MIM node and the error register's replica among its loads, gmin and source stepping both failed at ss_cold and the run stopped with no data. The ramp run now starts from initial conditions like the first run, and every measure on it skips the first 0.9 ns, in which the nodes settle before the ramps begin at 1 ns.
