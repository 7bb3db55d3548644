# Dead cell unreported in a 100 us high phase

## Symptom

A read whose cell never connects to its bitlines (wordline held low) must give ERR = 1 through the error register's `none`. With a 100 us high phase at ff 1.32 V -40 C it gave ERR = 0 (`err_dead_cell`, `make err-dead-cell`, schematic, commit 69e7933). With 60 us it still gave 1, at ff_cold, fs_cold and ff_hot.

## Cause

Nothing drives the bitlines, the pulse detectors' resting replicas or the error register's replica during the high phase, and at -40 C gate leakage discharges all of them at a similar rate. In a diagnostic run of the same deck at ff_cold (80 us high phase, not kept) the pulse detector's second replica passed V_H at 33 us, before BL reached V_H at 38 us, so the overlap that sets the flag could never form. BL then passed V_L at 76 us, LOW fell and the LOW path discharged the register's replica as in a healthy read, so `none` was low at the capture. The register's replica itself reaches its sensing inverter's switching point near 60 us (0.640 V against 0.638 V), so without the bitline's droop the read would be lost only a little later.

With the drawn column's 26 fF of bitline wire (`--at wire=26f`) the bitlines droop more slowly (0.61 V at 100 us, ff_cold), and the register's replica is the first to fail: `rep` at 0.577 V against a switching point of 0.638 V, so ERR = 0 at 100 us there too.

At 105 C the bitlines leak into the unselected cells within the first microsecond, while the replicas are still above V_H, so both flags set and the dead cell is reported at every high phase that was run.

## Fix

None in the circuit yet. A weak PMOS from VDDM to the register's replica, gated by `gor`, would cover the case of the drawn column's wire, but not the slice's, where the bitlines themselves pass V_L, and holding the pulse detectors' replicas or the bitlines is outside the error register. The PMOS adds charge against the monitor power's 0.4 % margin and was not built. The datasheet's longest high phase is 100 ns, and the bound is recorded there and in `signoff/pending`.

## Present register

The figures above are of the error register's LOW path and its replica, which were removed when ERR took the monitors' own completion, and `err_dead_cell` went with them. The present register flags a dead cell because neither DONE rises, and it was run with a 100 ns high phase only: ERR = 1 for a dead cell at ff_hot and ff_cold, with the column's cells as stored and inverted (`make err-long-high`, commit 0b092fa with the bench's 50 ps step, schematic, note Error register cases). High phases of microseconds have not been run on it.
