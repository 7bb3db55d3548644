# Trip ratio on the slice at ss_cold

The monitor went through three cuts, each measured at the five corners:

| Cut | Delay element | Trip ratio at ss_cold | Where measured |
|---|---|---|---|
| first | one replica bitline biased at V_H by a self-biased stage | 4.29 | block benches, (D - s)/(k T_h) |
| second | two replica bitlines precharged to VDD, lags cancelled at the trip point | 2.84 | block search (`benches/blocks/trip_blocks.sp`) |
| third | two replicas resting near V_H by charge sharing, second replica delayed by four inverters | 2.30 on the blocks, 3.50 on the slice | block search, and the slice's `trip` search |

The third cut tracks on the block benches (1.79 to 2.30 at the five corners), and on the slice at tt (2.07), ff_hot (1.84) and fs_cold (2.28). At ss_cold the slice's search first sees ERR at a fall of 1.24 ns (3.5 times the healthy 0.351 ns), against 0.89 ns (2.3 times 0.385 ns) on the block bench, so the detect row flags only 2 of its 3 degraded reads there (66.7 %). The runs are CI's `signoff run signoff/gourd.toml`, schematic.

The cause is not found yet. Two differences between the benches are the candidates:

- The slice's healthy fall at ss_cold equals its fall at tt (0.351 ns), while the block bench's bitline, a plain 25 fF capacitor, falls 4% slower at ss_cold than at tt. Most of the slice's bitline is junction and gate capacitance of the cells and periphery, which shrinks toward cold, while the replicas discharge a MIM capacitor and a MOS gate.
- In the slice, CLR falls at the rising edge, about 0.2 ns before the wordline rises at ss_cold, and the replicas' charge sharing, which sets their rest level, is slowest at ss_cold. A rest level still above its target lengthens D.

The row stays open in the pending list with its best figure. The next step is to rerun `trip_blocks.sp` with the slice's CLR and wordline timing and with a bitline built from the cells' own junctions, to tell the two apart.

## Resolution

Three causes were found, and the slice now trips at 2.21 at ss_cold (schematic, `signoff sim signoff/gourd.toml trip --corner ss_cold`, worse of both data values).

- The search measured the first read after the operating point, whose low-point copy was 100 ps slow because its stack's inner nodes started low (note First read after start-up missed at ss_cold). With those nodes set in every clear the first read equals the steady state, 2.63.
- The block bench's 25 fF capacitor falls 3% to 9% slower than the column's bitline, most at ss_cold, which hid 0.2 to 0.3 of the slice's ratio there. `trip_blocks.sp` now uses the column itself and reads 2.72 where the slice read 2.63 with the same cells.
- The rest of the spread is the latch's overlap, a gate-delay term. Six set-time skew inverters instead of four and replica stacks at 0.45 of the cell's widths give 1.80 to 2.21 on the slice at the five corners.
