# CI time

## Deck settings

The slice decks and the search trial deck keep gear integration and now take a 100 ps transient step (1 ns on the slow-clock bench). In ngspice the step also caps the internal step (at the smaller of the step and a fiftieth of the run), so the committed 10 ps step forced at least 1,000 points a cycle where nothing moves. The macro decks now stop 0.3 ns after the rising edge that closes their last cycle, as the trial deck already did, because the scoring code needs nothing after that edge.

| Deck | Options | Step | Stop |
|---|---|---|---|
| `benches/checkerboard.sp` | gear, reltol 3e-4, rshunt 1e12 | 100 ps | 10.5 tclk + 0.3 ns |
| `benches/readmc.sp` | gear, reltol 3e-4, rshunt 1e12 | 100 ps | 4.5 tclk + 0.3 ns |
| `benches/loading.sp` | gear, reltol 1e-4, rshunt 1e12 | 100 ps | 4.5 tclk + 0.3 ns |
| `benches/monpower.sp` | gear, reltol 1e-4, rshunt 1e12 | 100 ps | 5.5 tclk + 0.3 ns |
| `benches/slowclock.sp` | gear, reltol 3e-4, rshunt 1e12 | 1 ns | unchanged |
| `benches/leakage.sp` | unchanged (gear, reltol 1e-4) | unchanged (100 ps) | unchanged |
| trial deck (`::gourd::slicerun::deck`) | gear, reltol 1e-4, rshunt 1e12 | 100 ps | unchanged |

The stop of monpower falls at the end of its measured window (whole cycles 1 to 4), so the trailing idle cycle is no longer simulated. No circuit, stimulus or measure changed.

We kept reltol 1e-4 wherever reltol 3e-4 moved a figure by 1 % or more:

- loading at tt: increase_pct 3.546 went to 3.508 (-1.07 %).
- monpower at ss_cold: uw_per_bitline 15.25 went to 15.05 (-1.33 %).
- the trial deck at fs_cold: a cell at scale 2.5 (fall 0.559 ns, 2.40 times the healthy fall) was flagged with the committed settings and not flagged at reltol 3e-4. The fall moved only 0.4 %, but the latch's set is a race of a few gate delays, and that race decides the trip point. With reltol 1e-4 and the 100 ps step every trial kept its flag.

Other settings tried on readmc at ss_cold, against 547.34 mV committed:

| Settings | dv_sae_mv | CPU (s) |
|---|---|---|
| committed (reltol 1e-4, 10 ps) | 547.34 | 109 |
| reltol 1e-3, 100 ps | 558.90 (+2.1 %) | 36 |
| reltol 1e-3, trtol 1, 100 ps | 547.75 (+0.07 %) | 56 |
| trap, reltol 1e-3, 100 ps | 567.05 (+3.6 %) | 32 |
| reltol 5e-4, 100 ps | 550.73 (+0.62 %) | 42 |
| reltol 3e-4, 100 ps (chosen) | 549.14 (+0.33 %) | 41 |
| reltol 3e-4, 200 ps | 549.15 (+0.33 %) | 49 |
| reltol 3e-4, abstol 1e-11, vntol 1e-5, 100 ps | 549.15 (+0.33 %) | 53 |
| reltol 3e-4, gminsteps 0, 100 ps | 549.14 (+0.33 %) | 57 |

Note that the slice's operating point costs about 22 s of CPU at tt, where dynamic and true gmin stepping both fail before source stepping finds it. With `gminsteps=0` the operating point of the tt trial deck took 7 s and came out equal in all 527 printed node voltages, and readmc took 48 s instead of 61 s at tt and 42 s instead of 51 s at fs_cold. At reltol 3e-4 it also saved 37 s on the two checkerboard runs at tt and 78 s on four trials at tt, with the checkerboard figures unchanged and the trial falls within 0.03 %. At ss_cold, where dynamic gmin stepping succeeds, it saved nothing on the checkerboard and cost 15 s on readmc (57 against 41 s) and 29 s on four trials, so we left it out. A deck cannot choose it by corner.

## Figures before and after

Schematic, one bench at one corner on one core, each run as

    signoff sim signoff/gourd.toml BENCH --corner CORNER

with `--samples 0` for readmc and `-j 1` for the settings after on checkerboard (whose run also holds the 200 MHz checkerboard). CPU is user plus system time of that command from `/usr/bin/time -v`, taken while other jobs loaded the machine (6 to 7 of 8 cores busy). The runs before used a copy of commit 7903b29, and the runs after a copy with only the settings above changed. The trial deck has no bench of its own, so a scratch command bench (not committed) ran `::gourd::slicerun::trial` on data 0 at scales 1.0, 2.0, 2.5 and 3.0, four trials a run.

| Deck | Corner | Figures, before to after | CPU before (s) | CPU after (s) |
|---|---|---|---|---|
| checkerboard | tt | t_access_ns 1.1292 to 1.1327 (+0.31 %), fall_ns 0.352 to 0.352, fall_min_ns 0.3468 to 0.3470, at 200 MHz t_access_ns 1.1285 to 1.1318 (+0.29 %) | 430 | 215 |
| checkerboard | ss_cold | t_access_ns 1.6368 to 1.6469 (+0.62 %), fall_ns 0.3509 to 0.3511, fall_min_ns 0.3415 to 0.3436 (+0.61 %), at 200 MHz t_access_ns 1.6354 to 1.6453 (+0.61 %) and fall_min_ns 0.3414 to 0.3439 (+0.73 %) | 374 | 181 |
| checkerboard | fs_cold | t_access_ns 0.9019 to 0.9047 (+0.31 %), fall_ns 0.2335 to 0.2334, fall_min_ns 0.2301 to 0.2301, at 200 MHz t_access_ns 0.9015 to 0.9043 (+0.31 %) | 421 | 220 |
| readmc | tt | dv_sae_mv 510.46 to 511.91 (+0.28 %), fall_ns 0.3514 to 0.3516 | 145 | 61 |
| readmc | ss_cold | dv_sae_mv 547.34 to 549.14 (+0.33 %), fall_ns 0.3509 to 0.3511 | 109 | 41 |
| readmc | fs_cold | dv_sae_mv 633.37 to 634.89 (+0.24 %), fall_ns 0.2332 to 0.2332 | 137 | 51 |
| loading | tt | increase_pct 3.546 to 3.528 (-0.51 %), plain_pct 0.265 to 0.245, lost_mv 70.91 to 70.98 (+0.10 %) | 384 | 238 |
| loading | ss_cold | increase_pct 2.773 to 2.773, plain_pct 0.036 to 0.036, lost_mv 71.13 to 71.12 | 290 | 177 |
| loading | fs_cold | no operating point, before and after | 178 | 169 |
| monpower | tt | uw_per_bitline 20.112 to 20.058 (-0.27 %), bl_low_mv -194.25 to -194.27 | 189 | 136 |
| monpower | ss_cold | uw_per_bitline 15.250 to 15.225 (-0.16 %), bl_low_mv -188.24 to -188.55 (+0.16 %) | 142 | 77 |
| slowclock | tt | blb_lowest_mv 1199.2 to 1199.2, blb_at_fall_mv 1231.5 to 1231.5 | 129 | 47 |
| slowclock | ss_cold | blb_lowest_mv 1078.8 to 1078.9, blb_at_fall_mv 1117.4 to 1117.4 | 112 | 32 |
| slowclock | ff_hot | blb_lowest_mv 1054.6 to 1054.6, blb_at_fall_mv 1054.6 to 1054.6 | 120 | 54 |
| leakage | tt, ss_cold, ff_hot | unchanged deck (hold_na 0.189, 0.0027, 15.08) | 2 | 2 |
| trial deck, 4 trials | tt | falls 0.35142, 0.67897, 0.83212, 1.0025 ns to 0.35145, 0.67951, 0.83257, 1.0026 (at most +0.08 %), ERR 0 0 1 1 both | 297 | 223 |
| trial deck, 4 trials | ss_cold | falls 0.35079, 0.73034, 0.89853, 1.0802 ns to 0.35093, 0.73089, 0.90006, 1.0808 (at most +0.17 %), ERR 0 0 0 0 both | 210 | 161 |
| trial deck, 4 trials | fs_cold | falls 0.23321, 0.46421, 0.55922, 0.67015 ns to 0.23317, 0.46439, 0.55958, 0.67042 (at most +0.06 %), ERR 0 0 1 1 both | 323 | 240 |

Every count (correct_pct, err_flags, wrong_reads) was the same before and after, at 200 MHz too (err_flags is 4 there at ss_cold in both, with a 2.5 ns high phase). Apart from the loading bench at fs_cold, whose operating point fails, no run reported 'timestep too small'. Two figures are differences of nearly equal times, so we judged them in absolute terms:

- plain_pct of loading at tt moved by 0.02 points, about 0.2 ps of CLK-to-Q.
- The unselected wordline peaks of the checkerboard stayed within 0.1 mV (the printed resolution) at every corner.

The loading bench loses its operating point at fs_cold with reltol 1e-4, with the old step and the new one alike, and that failure is kept in the note Loading bench lost its operating point at fs_cold. Its row is judged at tt only.

## Budget

The budget below sums one-core CPU seconds of the runs that CI makes, with the settings above. Figures marked as estimates come from the measured cost of a slice run: about 22 s of operating point at tt (about 5 s at ss_cold) plus about 8 s a simulated cycle at reltol 3e-4 or 12 s at reltol 1e-4. Corners that were not timed take the tt figure.

| CI step | Runs | Core-seconds a run | Core-seconds |
|---|---|---|---|
| `make stimulus-check`, `make test` | 1 | 4 | 4 |
| checkerboard, 100 MHz | 5 | 96 to 112 | 540 |
| checkerboard, 200 MHz at tt | 1 | 104 | 104 |
| readmc, 30 samples at tt | 30 | 61 | 1,830 |
| readmc, 30 samples at ss_cold | 30 | 41 | 1,230 |
| trip, 7 trials a corner | 5 | 280 to 420 | 1,880 |
| detect, up to 7 trials and the 10-cycle deck (about 150 s, estimate) | 5 | 415 to 570 | 2,620 |
| loading at tt | 1 | 238 | 238 |
| monpower at tt | 1 | 136 | 136 |
| slowclock at ff_hot | 1 | 54 | 54 |
| leakage at ff_hot | 1 | 2 | 2 |
| planted fault, detect_3x at five corners | 5 | as detect | 2,620 |
| **existing CI** | | | **11,260** |
| start-up, 5 corners, about 8 cycles (estimate) | 5 | 120 | 600 |
| silent reads, 4 scales and 2 values, 16 cycles (estimate) | 35 | 150 | 5,250 |
| trip and detect searches for the second data value (estimate) | 5 | 750 | 3,750 |
| drawn blocks (DRC, LVS, extraction, block rows) | 1 | 1,000 | 1,000 |
| model and small benches | 1 | 800 | 800 |
| march_rtl and march_flow | 1 | 1,200 | 1,200 |
| **total** | | | **23,860** |
| **budget** | | | **9,000** |

The deck settings alone do not bring CI inside 9,000 core-seconds. The existing benches drop from about 19,300 core-seconds (the same sum with the committed settings) to about 11,300. Note that the last whole run reported 12,582 core-seconds for the committed settings, less than this sum, so either the runs inside it were cheaper than the nominal decks timed here or its count missed some of its children. We have not found which.

The largest items are readmc (3,060), the two searches with the fault (7,120) and the silent-read bench (5,250). Changes that would close the gap, none of them made here:

- Aim the planted fault at a row without a search (below), which saves about 1,900.
- Start each search from the block search's trip scale with a narrower grid, which takes trip from 7 trials to about 4 and saves about 800 a data value.
- Read both data values in one trial deck (W0 R W1 R) instead of two searches, which saves the second operating point and warm-up of every trial.
- Run the silent reads under mismatch on two reads only (just below the trip point, both values) and keep the scale sweep for the five nominal corners, which brings that bench to about 2,600.
- Use `gminsteps=0` at the corners where gmin stepping fails, if sign-off can ever pass an option by corner, which saves about 15 s a run there.

## Planted fault

The fault `clear_disconnected` ties the flag latch's clear to VSS and reruns detect_3x at all five corners. That is a whole detect search a corner, about 2,620 core-seconds, the same as the row itself, and most of it is the search for the 3x scale, which the fault does not touch.

The fault breaks only a bench that sets a flag and then needs it cleared. The checkerboard, readmc and the trip trials never set a flag that must clear afterwards, so they cannot catch it. Two shorter rows would:

- The start-up row, once built, counts cycles until a 3x cell is flagged and a healthy read after it is not. A sticky flag never lets the healthy read go low, so the row fails at every corner. It costs about 600 core-seconds for five corners.
- An own row on the detect sequence at a fixed scale, with no search (for example scale 4.0, which falls more than 3 times the healthy fall at every corner), fails the same way and costs about 750 core-seconds.

The fault's target is left as it is.

## Trial deck for the searches

The trip and detect searches should use the trial deck's settings as committed in `::gourd::slicerun::deck`: `.options method=gear reltol=1e-4 rshunt=1e12` and `tran 100p`, with the stop at 0.3 ns after the last rising edge. Reltol 3e-4 is not enough there, because it moved a flag at fs_cold.
