# Delay element dominated by the low-point stage lag

The replica bitline rests at V_H and is watched by a copy of the detector's low-point first stage. That stage pulls its output up through three stacked minimum PMOS, so in a transient it switches far below its slow-ramp V_L. At ss_cold the replica node reaches 0.07 V before the stage output crosses mid-rail, against a slow-ramp V_L of 0.36 V. The lag and the armed-pulse gates are logic delays, which grow about 1.6 times from tt to ss_cold while the healthy fall grows only 1.1 times.

The trip ratio (D - s)/(k T_h) therefore runs from 1.57 at ff_hot to 4.29 at ss_cold, and a read three times slow is not flagged at ss_cold. Making the second low-point inverter switch low did not help, because the lag is in the first stage itself.

This is open. The candidates are a faster low-point first stage (a stronger stack with a longer strong NMOS, within the input capacitance budget), taking the replica's start from an earlier point than the armed pulse, and cancelling the armed-pulse gate delay with a matching gate in the pulse path.
