# Bitline undershoot below ground

The monitor-power bench (`benches/monpower.sp`, tt, schematic, CI's run) reports the lowest BL over four reads of 0 as -194 mV, and the checkerboard plot shows the same short dip below ground on the discharged bitline at the end of each access. The first monitor cut gave -146 mV in the same bench. A dip this size stays below the turn-on of the junctions, and every read and write in the checkerboard is correct at the five corners.

The cause is not traced yet. The candidates are coupling from the wordline and the write-driver gates as they fall at the end of the high phase onto a bitline that nothing holds at 0 V, and the monitors' input stages. It is open until a bench shows the source.
