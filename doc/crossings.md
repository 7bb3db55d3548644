# Corner crossings

The five corners pair slow with cold and fast with hot, so each block's shortest bench also runs once at the crossings of process, supply and temperature that the specification's ranges allow. Every figure below is from the schematic, made by commands of the form

    signoff sim benches/blocks/blocks.toml BENCH --corner ss_cold --at temp=105

with the corner and override of each column: ss 1.08 V 105 C (`--corner ss_cold --at temp=105`), ff 1.32 V -40 C (`--corner ff_hot --at temp=-40`), fs 1.08 V -40 C (`--corner fs_cold --at vdd=1.08`) and sf 1.32 V 105 C (`--corner sf_hot --at vdd=1.32`).

## Column periphery (`column`)

SAE fires at a fixed time after the wordline in this bench, chosen from supply and temperature, so the differential is the bench's own and not the control block's.

| Figure | ss 1.08 V 105 C | ff 1.32 V -40 C | fs 1.08 V -40 C | sf 1.32 V 105 C |
|---|---|---|---|---|
| Reads correct (of 3) | 3 | 3 | 3 | 3 |
| Writes correct (of 2) | 2 | 2 | 2 | 2 |
| Q holds through writes and idle | yes | yes | yes | yes |
| Healthy fall T_h, ps | 600 | 222 | 301 | 447 |
| Differential at SAE, mV | 187 | 220 | 317 | 153 |
| SAE to Q, rise / fall, ps | 494 / 447 | 218 / 203 | 362 / 308 | 288 / 277 |
| Kickback, mV | 19 | 28 | 17 | 28 |
| Write fall over T_h | 0.18 | 0.18 | 0.26 | 0.15 |
| Precharge to 0.98 VDD after the falling edge, ps | 1280 | 775 | 1098 | 882 |
| Bitline capacitance, fF | 29.8 | 30.0 | 29.9 | 30.0 |

## Control and row decoder (`control_decoder`)

| Figure | ss 1.08 V 105 C | ff 1.32 V -40 C | fs 1.08 V -40 C | sf 1.32 V 105 C |
|---|---|---|---|---|
| CLK to any selected row at 50%, ns | 0.804 | 0.368 | 0.664 | 0.456 |
| Peak of unselected rows, mV | 0.51 | 0.70 | 0.55 | 0.61 |
| Highest row when LCLK falls, mV | 0.24 | 0.50 | 0.22 | 0.47 |
| Row below 0.1 VDD to PCHB falling, ps | 276 | 124 | 235 | 156 |
| CLK fall to PCHB at 50%, ns | 0.826 | 0.395 | 0.692 | 0.489 |
| PCHB ahead of the row rising, ps | 362 | 167 | 304 | 203 |
| CLR ahead of the row rising, ps | 194 | 88 | 180 | 91 |
| CLK to SAE, ns | 1.367 | 0.607 | 1.055 | 0.805 |
| Differential at SAE, mV | 393 | 485 | 528 | 379 |
| CLR after ECLK falls, ns | 0.869 | 0.379 | 0.726 | 0.478 |
| Strobes in a wrong cycle | 0 | 0 | 0 | 0 |

Both blocks work at every crossing. The thinnest margins are CLR's lead over the rising row at ff 1.32 V -40 C (88 ps) and the precharge at ss 1.08 V 105 C, which reaches 0.98 VDD 1.28 ns after the falling edge against the 1.5 ns budget. The column bench's bitlines come to about 30 fF with the enlarged cell, the top of the 20 to 30 fF budget.

The monitor blocks and the macro's own rows have not been run at the crossings yet.

## Crossing corners

The figures above use `--at` overrides of the five corners. The block configuration `benches/blocks/blocks.toml` now holds the crossings as corners of their own, with the specification's fast and hot corner at low supply and the passives against the transistors added:

| Corner | Process | VDD (V) | Temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| ff_low_hot | ff | 1.08 | 105 | typical |
| ss_cold_bcs | ss | 1.08 | -40 | bcs |
| ff_hot_wcs | ff | 1.32 | 105 | wcs |
| ss_hot | ss | 1.08 | 105 | wcs |
| ff_cold | ff | 1.32 | -40 | bcs |
| fs_low | fs | 1.08 | -40 | typical |
| sf_high | sf | 1.32 | 105 | typical |

The same configuration lists the macro's checkerboard, trip and detect, so one command runs them there, for example `signoff sim benches/blocks/blocks.toml trip --corner ff_low_hot,ss_cold_bcs,ff_hot_wcs`.

## Checkerboard at the crossing corners

These two sections are from the monitor before its energy cut. The next section repeats them on the present monitor.

Schematic, commit 4fb34e1, run as `signoff sim benches/blocks/blocks.toml checkerboard --corner ff_low_hot,ss_cold_bcs,ff_hot_wcs,ss_hot,ff_cold,fs_low,sf_high -j 2`:

| Figure | ff_low_hot | ss_cold_bcs | ff_hot_wcs | ss_hot | ff_cold | fs_low | sf_high |
|---|---|---|---|---|---|---|---|
| Bits correct, % | 100 | 100 | 100 | 100 | 100 | 100 | 100 |
| ERR cycles | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Access, CLK to Q, ns | 1.44 | 1.98 | 1.07 | 2.15 | 0.90 | 1.63 | 1.22 |
| Healthy 80% to 30% fall, ns | 0.496 | 0.348 | 0.399 | 0.609 | 0.233 | 0.295 | 0.444 |

The checkerboard holds at every crossing. The slowest access, 2.15 ns at ss 1.08 V 105 C, leaves 1.85 ns to the 4.0 ns row. The healthy fall there, 0.609 ns, is just over the 0.6 ns budget of the architecture, which only moves the 3x deadline.

## Trip and detect at the specification's crossings

Schematic, commit 4fb34e1, run as `signoff sim benches/blocks/blocks.toml detect trip --corner ff_low_hot,ss_cold_bcs,ff_hot_wcs -j 3`:

| Figure | ff_low_hot | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|
| Trip ratio, worse of BL and BLB | 1.97 | 1.92 | 2.03 |
| Healthy fall, ns | 0.495 | 0.347 | 0.399 |
| 3x reads flagged, % | no figure | 100 | 100 |
| Flag set before the capture, 3x read, ns | no figure | 0.92 | 2.34 |

The trip ratio stays inside the 1.7 to 2.4 aim at all three. With the passives at bcs the MIM capacitors are smaller, so the replicas' delay is shorter, and the ratio falls from 2.24 at ss_cold to 1.92.

At ff 1.08 V 105 C the detect search could not make a 3x cell. The degraded cell narrowed 4x, the model's floor of 0.15 um, falls only 2.92 times as slowly as a healthy one there, because the hot, fast pull-down and access devices lose less current to narrowing than at the other corners. This is a limit of the bench's means of slowing the cell, not of the monitor, whose trip ratio there is 1.97. It stays a listed miss until the cell is slowed by a means that reaches 3x at every corner.

## The present monitor at the seven crossings

Schematic, commit 43ab0f5 (the monitor after its energy cut and the error register's new LOW path), run as

    signoff sim benches/blocks/blocks.toml monitor trip_blocks checkerboard trip detect --corner ff_low_hot,ss_cold_bcs,ff_hot_wcs,ss_hot,ff_cold,fs_low,sf_high -j 3

The deck `benches/blocks/trip_blocks.sp` gained its check for a search without a trip point while this run was under way; the figures below are all from searches that found one.

| Figure | ff_low_hot | ss_cold_bcs | ff_hot_wcs | ss_hot | ff_cold | fs_low | sf_high |
|---|---|---|---|---|---|---|---|
| Checkerboard bits correct, % | 100 | 100 | 100 | 100 | 100 | 100 | 100 |
| Checkerboard ERR cycles | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Access, CLK to Q, ns | 1.44 | 1.98 | 1.07 | 2.15 | 0.90 | 1.63 | 1.23 |
| Healthy 80% to 30% fall, ns | 0.505 | 0.358 | 0.407 | 0.623 | 0.238 | 0.303 | 0.453 |
| Trip ratio, slice, worse of BL and BLB (`trip`) | 1.85 | 1.76 | 1.95 | 1.77 | 1.86 | 1.98 | 1.87 |
| Trip ratio, slice, BL / BLB | 1.89 / 1.85 | 1.76 / 1.91 | 1.95 / 1.95 | 1.80 / 1.77 | 1.86 / 1.96 | 1.98 / 2.09 | 1.90 / 1.87 |
| 3x reads flagged, % (`detect`) | no figure | 100 | 100 | 100 | 100 | 100 | 100 |
| Flag set before the capture, 3x read, ns (`detect`) | no figure | 0.94 | 2.36 | **-0.05** | 3.07 | 1.72 | 2.08 |
| Trip ratio, block search (`trip_blocks`) | 1.91 | 2.12 | 2.12 | 1.90 | 1.92 | 2.29 | 2.01 |
| LOW margin, ps (`trip_blocks`) | 293 | 175 | 296 | no figure | 113 | 153 | 333 |
| Monitor block bench: healthy, 3x and dead-cell reads right, flag cleared (`monitor`) | yes | yes | yes | yes | yes | yes | yes |
| Monitor block bench: flag set before the capture, 3x read, ps | 1025 | 525 | 1717 | no figure | 2506 | 1292 | 1439 |
| Monitor block bench: energy per bitline and read, fJ | 90 | 67 | 172 | 69 | 115 | 71 | 137 |

The checkerboard holds at every crossing, with no false flag, and the slice's trip ratio stays inside the 1.5 to 2.7 window at all seven (1.76 to 1.98), and inside the 1.7 to 2.4 aim.

At ss 1.08 V 105 C the pulse detector's flag comes too late. In the 3x read of `detect` it sets 54 ps after CLK's falling edge, and on the monitor block bench and in the read just above the block search's trip point it does not set before the end of the run. ERR is still raised in every 3x read, by the error register's LOW path: the degraded bitline has not passed V_L when that path ends, so the register flags the read as a dead cell. The trip point there (1.90 on the block search, 1.77 on the slice) is the LOW path's and not the flag's, and the LOW margin has no figure because FLAG never rises first. This is the case that design review R25 and R26 feared from the other side: the LOW path ends later than the flag at this crossing instead of earlier, so no read goes unreported, but the monitor's own comparison has no margin there. It stays listed under `crossings`.

At ff 1.08 V 105 C the detect search again has no 3x cell to read: the degraded cell narrowed 3.6 times falls 2.94 times as slowly as a healthy one, below the 3.0 target, the same limit of the bench as on the earlier monitor.

## The monitor with DONE at the seven crossings

The sections above are from monitors with the error register's LOW path. The present monitor takes ERR from each pulse detector's DONE, has the larger first stages, the doubled copies, the held-on set-time skew and the ten-inverter low-phase delay. Schematic, commit cf9b8f1, each bench run one corner at a time as

    signoff sim benches/blocks/blocks.toml BENCH --corner CORNER -j 1

| Figure | ff_low_hot | ss_cold_bcs | ff_hot_wcs | ss_hot | ff_cold | fs_low | sf_high |
|---|---|---|---|---|---|---|---|
| Checkerboard bits correct, % | 100 | 100 | 100 | 100 | 100 | 100 | 100 |
| Checkerboard ERR cycles | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Access, CLK to Q, ns | 1.45 | 1.98 | 1.07 | 2.17 | 0.90 | 1.64 | 1.23 |
| Healthy 80% to 30% fall, ns | 0.520 | 0.367 | 0.429 | 0.637 | 0.245 | 0.311 | 0.475 |
| Trip ratio, worse of BL and BLB (`trip`) | 1.76 | 1.90 | no figure | 1.87 | 1.79 | 1.81 | 1.80 |
| Trip ratio, BL / BLB | 1.80 / 1.76 | 1.94 / 1.90 | see below | 1.90 / 1.87 | 1.82 / 1.79 | 1.84 / 1.81 | 1.84 / 1.80 |
| Term that raised ERR at the trip point | FLAG | FLAG | FLAG | FLAG | FLAG | FLAG | FLAG |
| 3x reads flagged, % (`detect`) | 100 | 100 | 100 | 100 | 100 | 100 | 100 |
| Fall of the 3x cell over the healthy fall | 3.01 | 3.02 | 3.00 | 3.01 | 3.01 | 3.06 | 2.99 |
| FLAG before the capture, 3x read, ns | 1.90 | 1.95 | 2.53 | 0.80 | 3.41 | 2.51 | 2.35 |
| DONE before the capture, 3x read, ns | 1.58 | 1.75 | 2.30 | 0.42 | 3.26 | 2.32 | 2.11 |
| Wrong reads in `detect` | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Cycles after power-up until ERR is valid (`startup`) | 2 | 2 | 2 | 2 | 2 | 2 | 2 |

Every bit reads right with no false flag at all seven crossings, every 3x read is flagged, ERR is valid from the second cycle after power-up at all seven, and the trip ratio that was found lies between 1.76 and 1.90, raised by FLAG in every search. FLAG leads the capture by at least 0.80 ns and DONE by at least 0.42 ns, both at ss 1.08 V 105 C, against the budgets of 0.5 and 0.3 ns. Before the low-phase delay they were 0.39 and 0.02 ns there (note DONE of a 3x read at the capture at ss 1.08 V 105 C). At ff 1.08 V 105 C the degraded cell now reaches 3x at scale 3.6, so detect has a figure there.

At ff 1.32 V 105 C with wcs passives (`ff_hot_wcs`) the trip search stopped without a ratio, because two of its trials fell in the wrong order: scale 1.975 fell in 0.8044 ns and was not flagged, and scale 2.05 fell in 0.8022 ns and was flagged. The bench's degraded cell does not slow monotonically with its scale there at the 2 ps level, most likely because the sense amplifier fires during the slow part of the fall and its kickback moves the 30 % point. The trip point lies between the falls of 0.7813 ns (unflagged) and 0.8022 ns (flagged) over a healthy fall of 0.4285 ns, a ratio of 1.82 to 1.87. The search's check is kept, and the corner stays a listed miss under `crossings`.

The silent-read bench has fixed scales for the five corners only, so it was not run at the crossings.
