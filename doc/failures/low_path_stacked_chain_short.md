# Stacked skew chain left the LOW path too early

The twenty plain inverters of the error register's skew chain were first replaced by five inverters of two stacked minimum devices and a plain one, on the estimate that a stacked stage gives the delay of four plain ones. It gives about two and a half. With the stack's pull-down also moved to go, the LOW path fell 5 ps before the latest flag set at tt, against 162 ps before the change (trip search on the blocks at the trip point, schematic).

Seven stages of two stacked devices gave 100 ps at tt. The chain now has five stages of three stacked devices and a plain one, and the LOW margin is at or above its earlier figure at every corner.
