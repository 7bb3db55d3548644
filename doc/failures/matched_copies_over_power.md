# Matched replica copies broke the monitor power

## Symptom

At ss_cold the block trip ratio spreads past the window under mismatch (7 of 30 samples outside 1.5 to 2.7, note Trip ratio under mismatch). Every way we found of matching the replicas' copies of the detector's first stages drew 14 to 20 fJ more per column read at tt, against a monitor power that is met by 1.2 fJ (14.94 uW per bitline against 15). The copies stay at the detector's sizes.

## Which devices move the trip ratio

The diagnosis used scratch copies of the ss_cold sample decks of `make trip-mismatch` (`benches/blocks/trip_blocks.sp`, schematic, commit 5343094, the LOW margin run left out). The kit's MOS and MIM mismatch library was copied into the build folder with each draw scaled by the instance's `mm_ok`, so that a group of devices could be muted without shifting the random sequence of the others. The copy reproduced sample 1 exactly (3.227). With every device muted the decks give the nominal ratio, 2.299 at ss_cold.

| Mismatch applied to | Sample 28 | Sample 1 |
|---|---|---|
| every device | below 1.35 (lowest trial scale flags) | 3.227 |
| detector's first stages only | 2.000 | 2.433 |
| replicas' copies of the first stages only | 1.691 | 2.744 |
| the low-point copy on the first replica only | 1.914 | 2.767 |
| the high-point copy on the second replica only | 2.144 | 2.299 |
| replica stacks, gate and MIM capacitors, share gates only | 2.165 | 2.344 |
| later detector and copy stages, start latches, skew, overlap and latch only | 2.388 | 2.500 |
| error register, cells and periphery only | 2.333 | 2.301 |
| every device but the copies | 2.002 | 2.720 |
| every device, copies at half their sigma | 1.699 | 2.952 |
| every device but the detector's first stages | 1.679 | 3.021 |
| every device but the copies and the detector's first stages | 2.311 | 2.557 |

The copies are the largest part, and within them the low-point copy that the first replica drives (0.3/0.3 um NMOS against three stacked 0.15/0.13 um PMOS). The parts add up to less than the whole, because k is small at ss_cold (0.26) and a shift of either switching point also scales the pulse. Even perfect copies leave sample 1 at 2.72, so copy sizing alone cannot bring every sample inside at the present nominal. The detector's own first stages are held to their size by the bitline's input budget.

## Attempts

Each attempt keeps the copies' switching points equal to the detector's by drawing the first stage twice in parallel at the detector's sizes, each half with its own second stage (the second half's is a load only), so that every stage sees the detector's own load. The replicas' NMOS gate capacitors were shrunk to hold the rest level and D, on `benches/blocks/delay.sp`. All figures are from the schematic at commit 5343094 with the changed pulse detector, by `signoff sim benches/blocks/blocks.toml delay --corner tt,ss_cold`, `signoff sim benches/blocks/blocks.toml trip_blocks --corner tt,ss_cold` and `signoff sim signoff/gourd.toml monpower --corner tt`.

| Step | Pulse detector | D tt / ss_cold (ps) | Rest tt / ss_cold (V) | Block trip tt / ss_cold | Column VDDM at tt (fJ) | uW per bitline |
|---|---|---|---|---|---|---|
| 0 | as drawn (0.7/0.7 um gate capacitors, six skew inverters), ss_cold trip from the muted decks above | 331 / 361 | 0.825 / 0.715 | 2.13 / 2.30 | 268.2 | 14.94 |
| 1a | all four first stages doubled, gate capacitors 0.58/0.58 um | 383 / 420 | 0.855 / 0.739 | | | |
| 1b | the same, gate capacitors 0.45/0.45 um | 360 / 409 | 0.820 / 0.710 | | | |
| 1 | the same, gate capacitors 0.5/0.5 um, eight skew inverters | 324 / 340 | 0.833 / 0.721 | 2.06 / 2.12 | 287.9 | 15.93 |
| 2 | step 1 with the MIM capacitors at 1.5 x 1.5 um | | | | 285.1 | 15.79 |
| 3 | only the low-point copy and its load on the second replica doubled, gate capacitors 0.63/0.63 um, eight skew inverters | 314 / 321 | 0.842 / 0.728 | | 282.4 | 15.65 |

The doubled copies load the replicas with PMOS gates that invert as the replica falls, so D grew by 29 ps at tt and 48 ps at ss_cold even with the NMOS gate capacitor shrunk until the rest level sat below the drawn one (step 1b). Two more skew inverters took a gate delay pair out of D, which moves ss_cold most, and the nominal trip ratio came to 2.06 at tt and 2.12 at ss_cold. The LOW margin of the nominal block run fell from 221 to 120 ps at tt and to 182 ps at ss_cold (328 ps in the note Monitor power), because FLAG sets later.

The energy goes into the copies' first stages, which switch on the replica's slow fall and conduct from both rails for most of it, and into their extra gate charge. Step 2 raised the rest level to cut the share charge and the first stages' current at rest, and saved only 2.8 fJ. Step 3 doubled only the copy that moves the trip ratio most, and still cost 14 fJ.

Step 1 was also run under mismatch at ss_cold, on 24 of the 30 fixed seeds (samples 1 to 24, the rest cut for time), from scratch decks equal to those of `make trip-mismatch` with the step-1 pulse detector and the LOW margin run kept. The added devices shift the kit's random sequence, so a sample number does not draw the same values as in the drawn design, and the two runs compare only as distributions.

| ss_cold | Samples | Mean | Sigma | Highest | Lowest | Outside 1.5 to 2.7 | Smallest LOW margin (ps) |
|---|---|---|---|---|---|---|---|
| drawn (note Trip ratio under mismatch) | 30 | 2.301 | 0.514 | 3.227 (sample 1) | 0.674 (sample 28) | 7 | 94.0 |
| step 1 | 24 (23 with a trip point) | 2.153 | 0.488 | 3.730 (sample 15) | 1.510 (sample 13) | 4 | 120.4 |

The step-1 mean, sigma and extremes leave out sample 6, which set no flag at any trial up to the top of the search (3.9 in scale, 3.95 times the healthy fall), so that monitor would miss every slow cell. Its cause was not traced. FLAG did not rise in the LOW margin runs of samples 6 and 15, so the smallest margin is over the other 22. The low tail is gone, but the high tail is not, so doubling the copies does not bring the window within reach at ss_cold even at 6 % over the power.

## Status

The pulse detector is back at its drawn sizes, so the trip ratio's spread stays as in the note Trip ratio under mismatch. Matching the copies needs about 15 fJ per column read at tt that the present monitor does not have, and the window at ss_cold also needs less spread from the detector's own first stages and the later stages, which copy sizing does not reach. The item stays in the pending list.

## Later

The copies and loads are now drawn twice in parallel at the enlarged detector's sizes, in place of the replicas' NMOS gate capacitors, with eight skew inverters (note Parallel copies in place of the gate capacitor raised the trip ratio at ss_cold). They cost about 9 fJ a column read at tt, which the error register's redesign left room for under the specification's 15 uW but not under the energy budget of 10 uW (note Monitor power).
