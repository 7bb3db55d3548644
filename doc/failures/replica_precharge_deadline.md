# Replicas precharged to VDD miss the 3x deadline at ss_cold

With both replicas starting from VDD, every lag cancels at the trip point, but the first replica must fall from VDD to V_H before its window starts. At ss_cold that adds about 0.9 ns to the flag of a slow read. In `benches/blocks/monitor.sp` (scratch configuration, schematic) the degraded read of 3.5 times the healthy fall set FLAG 13 ps after the capture at ss_cold, so ERR stayed low. At tt the lead was 1366 ps.

The same head start lengthens the time from the falling edge of PULSE to the end of the comparison, so the error register's delay on LOW no longer covers the latest flag set.

This is open. The candidates are a replica that rests just above V_H on a switched reference, so that the head start shrinks to a fixed small step, and a delay on LOW built from a copy of the second replica.
