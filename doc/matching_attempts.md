# Matching attempts

The trip ratio of one monitor under mismatch must stay inside the specification's window of 1.5 to 2.7 in every one of 30 fixed-seed samples at tt and ss_cold, and we aim for a sigma of at most 0.2 at ss_cold. The spread comes mostly from the detector's first stages and from the replicas' copies of them (note Matched replica copies broke the monitor power, which mutes groups of devices in the ss_cold samples). Every figure below is from the block trip search under 30 samples, `make trip-mismatch`, on the schematic.

| Attempt | Change | tt: mean, sigma, outside | ss_cold: mean, sigma, outside | Run |
|---|---|---|---|---|
| 0 | first stages and copies at their first sizes, six skew inverters | 2.116, 0.262, 0 | 2.301, 0.514, 7 (0.67 to 3.23) | commit 5343094 |
| 1 | all four copies drawn twice in parallel, gate capacitors shrunk, eight skew inverters | not run | 2.153, 0.488, 4 of 24 (up to 3.73, and one sample with no flag up to 3.95) | scratch decks, note Matched replica copies broke the monitor power |
| 2 | detector's first stages enlarged to 0.38 um2 of gate a bitline (the loading budget), copies and loads doubled in place of the gate capacitors, eight skew inverters | 2.005, 0.260, 2 (1.44 to 2.39) | 2.214, 0.368, 4 (1.39 to 2.90) | commit 324cc88 |
| 3 | attempt 2 with the held-on set-time skew of the energy work | 1.964, 0.267, 3 (1.36 to 2.36) | 2.238, 0.338 over 29, 5 (1.61 to 2.92, and one sample that flagged its lowest trial) | commit bdcb3b4, note Trip ratio under mismatch |

Attempt 1 cost 14 to 20 fJ a column read at tt and was not kept then. Attempt 2 was kept, and attempt 3 is the present design. The larger first stages narrowed the spread at ss_cold from 0.51 to about 0.35, and the doubled copies removed the low tail there, but the high tail at ss_cold and a low tail at tt remain. Their first stages are held at 0.38 um2 by the loading row, which read 4.75 % at 0.48 um2 (note Larger detector first stages broke the loading row).

The window is therefore not met after three recorded attempts. The best figures are those of attempt 2 at ss_cold (sigma 0.368, 4 of 30 outside) and of attempt 0 at tt (none outside), and the present design's are those of attempt 3. The item stays in `signoff/pending` under `trip_mismatch`. Reaching sigma 0.2 at ss_cold needs about half the present spread from the first stages and their copies, which the bitline's loading budget does not leave room for with stages of this kind.

The silent-read bench under 30 samples at ss_cold and sf_hot, with cells up to about the worst sample's trip ratio, is `make silent-mismatch` (note Silent reads under mismatch).
