# Error register cases

The error register captures RD and (FLAGT or FLAGC or none) in a kit flip-flop (`sg13g2_dfrbp_1`) that is clocked through the register's own inverter, so it captures on the falling edge of ECLK. `none` comes from the LOW path. A start gate raises `go` when either LOW falls while ECLK is high, five stacked stages and a plain one carry it to `gor`, and `gor` starts a minimum read stack on the replica node `rep`, a 0.6/0.6 um gate capacitor that a PMOS on ECLK precharges to VDDM while ECLK is low. A low-threshold inverter senses `rep` (`passed`), and `none` is its inverse. In a healthy read `none` falls well before the capture, and with a dead cell it stays high.

The design review left five cases of this register without a bench (R24, R27, R29, R30 and R31). Each now has a block bench in `benches/blocks/`, listed in `benches/blocks/blocks.toml`, and a make target outside CI:

| Case | Bench | Target | Corners |
|---|---|---|---|
| R24, replica precharge against the capture | `err_eclk_fall`, `err_flop_hold` | `make err-eclk-fall` | ff_cold, ff_hot |
| R27, history of the stacked chain | `err_history`, `err_powerup` | `make err-history` | ff_hot, sf_hot, ss_hot; ss_cold, fs_cold, ff_cold |
| R29, VDDM and VDD apart | `err_supplies` | `make err-supplies` | ff_low_hot, ss_cold, sf_hot, ff_hot, fs_cold, ff_cold |
| R30, precharge start against the capture | `err_precharge_lead` | `make err-precharge-lead` | tt, ss_cold, ff_hot, sf_hot, fs_cold, ff_cold, ss_hot |
| R31, dead cell in a very long high phase | `err_dead_cell` | `make err-dead-cell` | ff_hot, ff_cold, fs_cold |

ff_cold is ff 1.32 V -40 C, ss_hot is ss 1.08 V 105 C and ff_low_hot is ff 1.08 V 105 C (crossings of the block configuration). Every figure below is from the schematic, with the error register of commit 5343094 (not changed here) and the benches of commit 69e7933, run with `signoff sim benches/blocks/blocks.toml BENCH --corner C` as the make targets do. The column benches place the slice's column (`netlists/column.spice` with the slice's 6 fF of bitline wire) under strobes from sources through 200 Ohm (RD through 1 kOhm) at the slice's ss_cold times, as the block trip search does, with the slice's lumped loads for the other 15 columns on ARM, CLR, ECLK, RD, SAE and WEN.

## R24: replica precharge against the capture

`err_eclk_fall` makes ECLK as the control block does, from CLK through its clock inverter and a copy of its ECLK driver on 73 fF, with the ARM driver beside it on 38 fF. The ECLK driver's widths are scaled by `drive` from 1.4 down to 0.1, which gives a 90% to 10% fall from 52 to 595 ps. Two healthy reads of 0 are made with RD high throughout, as in back-to-back reads, so D of the flip-flop (`derr`) follows `none` as soon as the precharge lifts `rep`. The bench prints, for the second capture, the rise of D at 50% after the flip-flop's clock (`clkb`) at 50%, and ERR after both captures.

`err_flop_hold` measures the flip-flop's own hold against the same clock inverter, by bisection on the time at which its D rises after the edge (nine steps over 800 ps). The hold is the earliest rise of D that still leaves ERR at 0, measured between the 50% points.

| ECLK fall, ps (ff_cold) | 52 | 61 | 101 | 163 | 245 | 352 | 410 | 487 |
|---|---|---|---|---|---|---|---|---|
| D rises after the clock, ps | 123 | 124 | 132 | 145 | 162 | 181 | 188 | 200 |
| `rep` at 50% after the clock, ps | 26 | 27 | 35 | 45 | 60 | 75 | 83 | 93 |
| ERR after either capture | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

| ECLK fall, ps (ff_hot) | 63 | 74 | 123 | 198 | 298 | 428 | 499 | 595 |
|---|---|---|---|---|---|---|---|---|
| D rises after the clock, ps | 130 | 132 | 140 | 152 | 166 | 179 | 184 | 192 |
| `rep` at 50% after the clock, ps | 29 | 30 | 38 | 48 | 59 | 71 | 76 | 83 |
| ERR after either capture | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The flip-flop's hold is -59 ps (50 ps fall) and -49 ps (400 ps fall) at ff_cold, and -67 and -60 ps at ff_hot, so its hold window closes before its clock reaches 50%. D rises at least 123 ps after the clock, which leaves at least 170 ps between the end of the hold window and the rise of D. A slower ECLK fall makes the margin larger, not smaller, because the precharge PMOS and the clock inverter both follow the same edge and `none` sits two gates behind `rep`. R24 is therefore not a failure, and no change was made.

## R27: history of the stacked chain

`err_history` reads two cells on the column in turn, A on one wordline and B on another, one healthy and one narrowed 3.6 times (a 3.2x fall at ff_hot). The run starts from the operating point in the low phase, which is the state that an unlimited clock-low hold leaves, reads A, B, A, B, A, B 10 ns apart, holds the clock low for 1 us and reads A and B again. A second run swaps the cells. The LOW path is the fall of LOW to the fall of `none` at 50%, and the LOW margin of a slow read is the fall of `none` after the rise of its flag. Read 4 and 5 stand for the steady state.

| 105 C | ff_hot | sf_hot | ss_hot |
|---|---|---|---|
| Healthy LOW path, steady, ps | 997.8 | 1531 | 1987 |
| The same after the operating point (first read) | 1005.5 | 1570 | 2065 |
| The same after a 1 us low phase | 1005.0 | 1566 | 2040 |
| Slow read's LOW path, steady, ps | 997.2 | 1533 | see below |
| The same after the operating point / 1 us | 1005.3 / 1006 | 1568 / 1559 | |
| LOW margin of the slow read, steady / first / after 1 us, ps | 530 / 540 / 541 | 797 / 845 / 830 | |
| ERR, 8 healthy / 8 slow reads | all 0 / all 1 | all 0 / all 1 | all 0 / all 1 |

After a long low phase the path is slower by 7 ps at ff_hot, 35 to 39 ps at sf_hot and 53 to 78 ps at ss_hot, which moves `none` later, away from the latest flag. At ss_hot the slow cell's LOW path does not end before the capture at all (its flag reports the read), so no slow-read figure is given there. The healthy read's `none` still falls before the capture after the hold, and ERR is right in every read.

`err_powerup` ramps the supply over 10 ns with the clock high and holds it high until 12 ns, as the start-up bench does, with no initial condition on any node. Both cells are then written with 0, which runs the LOW path for the first time, and read in turn three times each, and a second run swaps the cells (a 3.4x to 3.8x slow fall at these corners). The first figure of each row is the first cycle of its kind after power-up.

| -40 C | ss_cold | fs_cold | ff_cold |
|---|---|---|---|
| LOW path in the first write / the second write, ps | 1632 / 1634 | 875 / 882 | 730 / 732 |
| Healthy read, first / steady, ps | 1621 / 1620 | 874.8 / 874.9 | 730.9 / 730.4 |
| Slow read, first / steady, ps | 1628 / 1629 | 881.0 / 879.7 | 732.0 / 733.2 |
| LOW margin of the slow read, first / steady, ps | 428 / 429 | 251.9 / 252.8 | 228.0 / 227.7 |
| ERR after the power-up high phase | 0 | 0 | 0 |
| ERR, 6 healthy / 6 slow reads | all 0 / all 1 | all 0 / all 1 | all 0 / all 1 |

After power-up at -40 C the LOW path is within 2 ps of its steady value from the first cycle on. R27 is therefore bounded: a long low phase at 105 C slows the path by at most 78 ps (ss_hot), which keeps it behind the latest flag, and the healthy read's `none` still falls before the capture.

## R29: VDDM and VDD apart

`err_supplies` runs the slice (control, decoder and column) with the degraded critical cell on the read-both stimulus: write 1, read it, write 0, read it. VDD stays at the corner's supply and VDDM, for the column's monitors and for the control block's ARM, CLR and ECLK drivers, is set to the other end of the range, so CLK, RD, PCHB and the bitlines cross into VDDM from a supply 0.24 V away. Run 0 reads a healthy cell with equal supplies, run 1 the same cell with the supplies apart, and run 2 a cell narrowed 3.6 times with the supplies apart. The static currents are averaged over the last 1.4 ns of the final low phase, after the precharge has settled.

| Corner | VDD / VDDM apart, V | Reads right | ERR, healthy (both reads) | ERR, slow (both reads) | Slow fall over healthy | Column VDDM static, equal / apart, uA | Drivers' VDDM static, equal / apart, uA |
|---|---|---|---|---|---|---|---|
| ff_low_hot | 1.08 / 1.32 | 6 of 6 | 0, 0 | 1, 1 | 2.99 | 0.330 / 1.577 | 0.088 / 0.105 |
| ss_cold | 1.08 / 1.32 | 6 of 6 | 0, 0 | 1, 1 | 3.57 | 0.023 / 0.022 | 0.0001 / 0.0002 |
| sf_hot | 1.08 / 1.32 | 6 of 6 | 0, 0 | 1, 1 | 3.24 | 0.144 / 0.713 | 0.028 / 0.034 |
| ff_hot | 1.32 / 1.08 | 6 of 6 | 0, 0 | 1, 1 | 3.08 | 0.387 / 0.318 | 0.105 / 0.088 |
| fs_cold | 1.32 / 1.08 | 6 of 6 | 0, 0 | 1, 1 | 3.18 | 0.030 / 0.027 | 0.0007 / 0.0003 |
| ff_cold | 1.32 / 1.08 | 6 of 6 | 0, 0 | 1, 1 | 3.16 | 0.045 / 0.037 | 0.004 / 0.002 |

ERR is right in every read both ways round. With VDDM above VDD the column draws more from VDDM at 105 C. At ff 105 C it is 1.58 uA with VDD at 1.08 V against 0.39 uA with both at 1.32 V (ff_hot), so about 1.2 uA of the column's static current at the same VDDM comes from PMOS gates on VDDM that are driven from the VDD domain and are not fully off, such as the detectors' first stages on the precharged bitlines and the error condition's RD device. The bench does not meter them one by one. At -40 C the difference is under 0.01 uA. That is about 1.6 uW a column at 1.32 V, which the monitor power row (tt, supplies equal) does not see. R29 is bounded, and the datasheet keeps VDDM tied to VDD in use.

## R30: precharge start against the capture

`err_precharge_lead` makes two healthy reads with ECLK falling at the block trip search's time and moves the start of PCHB's fall by `shift` from -300 to +300 ps against the start of ECLK's fall (both 100 ps edges). With the earliest precharge the bitline is back above VDD/2 230 ps before the capture (ff_hot). The bench prints `rep` just before ECLK starts to fall, `none` at the capture, both flags after it and ERR.

| Corner | Bitline at 50% against the capture, shift -300 / 0 / +300, ps | Highest `rep` before ECLK falls, mV | ERR, all nine shifts |
|---|---|---|---|
| tt | -172 / 97 / 394 | 0.004 | 0 |
| ss_cold | -89 / 152 / 451 | 0.0003 | 0 |
| ff_hot | -231 / 69 / 361 | 0.17 | 0 |
| sf_hot | -185 / 106 / 403 | 0.11 | 0 |
| fs_cold | -169 / 82 / 380 | 0.005 | 0 |
| ff_cold | -228 / 57 / 353 | 0.009 | 0 |
| ss_hot | -95 / 164 / 460 | 1.8 | 0 |

When the precharge starts early, LOW recovers and `go` falls, which stops the replica's pull-down, but `rep` has been at 0 V for more than a nanosecond by then and nothing but leakage through the off precharge device can lift it before ECLK falls. Both flags stay clear at every shift, since the pulse detectors' second replicas passed V_H during the read. No healthy read is flagged at any shift, and R30 is not a failure.

## R31: dead cell in a very long high phase

`err_dead_cell` holds one read's high phase for 1, 10, 30, 60 and 100 us with the selected cell's wordline low, so neither bitline is driven after the precharge ends. The time step is held to 2 ns. The bench prints the lowest level of `rep` in the high phase against the switching point of a copy of its sensing inverter (from a slow ramp), the lowest levels of both bitlines and of LOW, `none` and both flags just before the capture, and ERR after it.

| Corner | High phase, us | 1 | 10 | 30 | 60 | 100 |
|---|---|---|---|---|---|---|
| ff_cold | `rep` lowest, V (switching point 0.638) | 1.242 | 0.917 | 0.730 | 0.640 | 0.000 |
| | BL lowest, V | 1.300 | 1.060 | 0.802 | 0.586 | 0.376 |
| | `none` / flags at the capture | 1 / 0 | 1 / 0 | 1 / 0 | 0.70 / 0 | 0 / 0 |
| | ERR | 1 | 1 | 1 | 1 | **0** |
| fs_cold | `rep` lowest, V (switching point 0.596) | 1.286 | 1.018 | 0.821 | 0.692 | 0.609 |
| | BL lowest, V | 1.321 | 1.162 | 0.983 | 0.816 | 0.676 |
| | `none` / flags at the capture | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 1 |
| | ERR | 1 | 1 | 1 | 1 | 1 |
| ff_hot | `rep` lowest, V (switching point 0.605) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| | BL lowest, V | 0.037 | 0.037 | 0.037 | 0.037 | 0.037 |
| | `none` / flags at the capture | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 |
| | ERR | 1 | 1 | 1 | 1 | 1 |

At 105 C the floating bitlines leak into the unselected cells and fall within the first microsecond, so the pulse detectors see a slow fall and both flags set, and they stay set. At -40 C gate leakage takes charge from every floating node at a similar rate. `rep` loses 0.40 V in the first 10 us at ff_cold and reaches its switching point near 60 us. The bitlines droop too, and so do the pulse detectors' replicas, which rest at their shared level without a driver. A diagnostic run of the same deck at ff_cold with an 80 us high phase (not kept) showed the second replica past V_H at 33 us, before BL reached V_H at 38 us, so no overlap formed and no flag could set. BL passed V_L at 76 us, LOW fell, the LOW path ran as in a healthy read, and at 100 us the dead cell is not reported (note Dead cell unreported in a 100 us high phase).

R31 therefore shows a failure at ff_cold with a 100 us high phase, while a 60 us high phase still gives ERR = 1 at the three corners, with `none` already down to 0.70 VDD at ff_cold. A change of the error register alone cannot mend it, because the bitlines themselves pass V_L and the pulse detectors go blind first. The datasheet's high phase is at most 100 ns, three orders of magnitude inside the bound, and the case stays in `signoff/pending`.

With the drawn column's bitline wire in place of the slice's estimate (`signoff sim benches/blocks/blocks.toml err_dead_cell --corner C --at wire=26f`, same commit) the bitlines droop more slowly, and the register's own replica loses the read instead. At ff_cold with a 100 us high phase BL is still at 0.61 V and LOW has not fallen, but `rep` is at 0.577 V against 0.638 V, `none` is low, no flag is set and ERR is 0. At fs_cold it stays 1 up to 100 us (`rep` 0.609 V against 0.596 V). A weak PMOS from VDDM to `rep` gated by `gor` would hold the replica until the chain ends, and would stay off through an early precharge because `gor` trails `go` by the chain's delay. It is an added device whose charge counts against the monitor power's 0.4 % margin, and it was not built or run.

An earlier run of the same circuit with high phases of 10, 15, 20, 25, 30, 40, 60 and 100 us (the deck before the wire parameter and the shorter list) gave the same figures at 10, 30, 60 and 100 us at ff_cold and fs_cold. At ff_cold it gave ERR = 1 at 40 us, with the bitlines at 0.73 V. At ss_cold it was stopped after 40 us, with ERR = 1 and `rep` at 0.96 V against a switching point of 0.52 V.

## Not run

- The crossings of R25 and R26 are covered by their own runs and are not repeated here.
- The dead-cell bench was not run at sf_hot, and at ss_cold only up to 40 us.
- No case was run under mismatch.

The figures above come from runs in which WEN and D were tied to ground by sources with no resistance. They now reach the column through 1 kOhm, which moves no DC level, and `err_flop_hold` prints no hold when its search never leaves one end of its range. After that change `err_flop_hold` at ff_cold gave a hold of -59 and -49 ps at ECLK falls of 50 and 400 ps, and `err_precharge_lead` at tt flagged no healthy read, as before; the other corners were not run again.
