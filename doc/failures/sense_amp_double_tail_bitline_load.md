# Double-tail sense amplifier loaded and kicked the floating bitline

We tried a double-tail amplifier. The first stage is an NMOS input pair of 1.6/0.3 um on a current-limiting tail of 0.4/0.3 um gated by SAE, with its drains reset to VDD. The drains gate two 1/0.3 um NMOS that hold the second-stage latch outputs low. The second stage is a latch (NMOS 1/0.2 um, PMOS 2/0.13 um) on a 4 um PMOS tail switched by inverted SAE. It drives the set-reset output latch and the Q driver directly. Two dummy NMOS of 1/0.3 um on BL and BLB had source and drain on an inverted copy of the tail node. They returned the channel charge that the input pair draws as its tail falls.

The offset was met. The nominal offset was 3.4 mV and the hysteresis 0.9 mV at tt, and the sigma over 30 mismatch samples (seeds 1 to 30) was 12.5 mV at tt (`benches/blocks/sense_amp_offset.sp`, schematic). With mismatch on the input pair alone, the sigma was 6.2 mV in 10 samples, so the second stage still contributes about two thirds of the variance. With bitlines held through 2 kohm, reads at 150 mV were correct at all five corners, SAE to Q was 216 to 362 ps, and the kickback was 14 to 27 mV.

The column bench (`benches/blocks/column_periphery.sp`, schematic, five corners) failed for two reasons:

- The bitline capacitance rose from 25.9 to 30.3 fF at tt (30.4 to 30.8 fF at the other corners). The dummies sit in full inversion until SAE, so the amplifier loads each bitline with about 7 fF instead of 2.5 fF. The healthy fall slowed from 326 to 386 ps at tt, and the differential at SAE fell to 170 to 212 mV.
- The kickback on the high bitline was 53 to 106 mV. A floating bitline cannot recover from the net charge, and the dummies cancel the pair's channel charge only in part.

Not fixed. The cell was kept as before. A second stage with PMOS inputs needs its first-stage drains to fall only about one PMOS threshold, so the first-stage tail could be switched off once the latch has decided. Then the input pair's source would never reach VSS, the kickback would be limited to the first step of the tail, and the dummies could be dropped.
