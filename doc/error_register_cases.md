# Error register cases

The error register (`cells/err_register.spice`) captures ERR = RD and (FLAG_T or FLAG_C or not (DONE_T xor DONE_C)) on the falling edge of ECLK. DONE agreement (`same`, DONE_T xnor DONE_C) has a gate of its own, and the error condition `errb` is one static gate whose pull-up is three PMOS in series, with the one driven by `same` next to the output. A static master-slave flip-flop of minimum devices takes `errb`. Its master is open while ECLK is high and closes one inverter (`clkb`) after ECLK falls, and its slave drives ERR. The register, the monitors and the ECLK, ARM and CLR drivers run on VDDM.

Each pulse detector raises DONE = passed and not LOW, where `passed` is its second replica past V_H and LOW is its detector's low-point output, so DONE needs both the decision and the bitline past V_L. Exactly one DONE must be high at the capture. A healthy read has one DONE and no FLAG, so ERR is 0. A slow read sets FLAG, and a dead cell, a cell not decided by the capture and two falling bitlines all leave the DONEs equal, so each raises ERR. Write and idle cycles have RD low and load ERR with 0.

The control block (`cells/control.spice`) derives ECLK from LCLK, which stays high until the replica wordline has fallen, so the capture comes once no row drives a bitline, and ten inverters hold back the low phase's latch opening, precharge, capture and clear together. PCHB falls two gates after the replica detector and so ahead of the capture, and CLR rises only after a copy of its input delayed by six inverters, behind the capture. From the start of the precharge to the capture, DONE is held only by LOW's delay in recovering from the rising bitline, and the DONE hold in the tables below is what is left of that delay after the capture.

The limits that these cases check are the architecture's budgets (GOURD architecture, Budgets): FLAG of a 3x cell at least 0.5 ns and its DONE at least 0.3 ns before the capture, and the capture at least 50 ps ahead of CLR at every corner and crossing. Start-up is held to ERR valid from the first read (`startup_cycles` at most 2).

## Benches

Four decks in `benches/blocks/`, listed in `benches/blocks/blocks.toml`, hold the cases, and `make err-cases` runs them outside CI with the start-up and detect benches at the crossings:

| Target | Bench | Cases | Corners |
|---|---|---|---|
| `err-capture` | `err_capture` | healthy and 3x reads of both bitlines, precharge start moved | five corners, seven crossings |
| `err-reads` | `err_cases` | cell just above the trip point, dead cell, cell between V_H and V_L, idle-bitline pulse, two rows, write and idle cycles | five corners, seven crossings |
| `err-long-high` | `err_long_high` | healthy and dead reads with a 100 ns high phase | ff_hot, ff_cold |
| `err-supplies` | `err_supplies` | VDD and VDDM apart | ss_hot, ff_hot, ss_cold |
| `err-crossings` | `startup`, `detect` | start-up count, 3x detection in the slice | seven crossings (figures from the note Corner crossings) |

Each deck places the slice's column (`netlists/column.spice` with 6 fF of bitline wire) with the critical cell outside it on its own wordline, as in the slice, and row 14 as the second cell of the two-row cases. The critical cell is `bitcell_degraded` (`benches/degraded_cell.spice`), whose access and pull-down widths are divided by its scale. The other 15 columns are lumped loads on the strobes, and ERR drives 20 fF and one sg13g2_buf_1. A deck first runs a strobe timing copy (`benches/blocks/err_timing.spice`, the control block and row decoder with the slice's loads for 16 columns and the critical row drawn cell by cell) from its operating point at the corner and takes each strobe edge's time after the clock. The column's strobes then come from sources through 200 Ohm with 100 ps ramps centred at those times (`benches/blocks/err_strobes.spice`, written by `err_strobes.tcl` and checked by `make err-strobes-check`). Every read starts from initial conditions with each cell and latch set. The capture is the rise of the register's `clkb` at VDDM/2, every time is taken at 50 %, a lead is the capture minus the edge and a hold is the edge minus the capture.

The five corners are those of sign-off (tt, ss_cold, ff_hot, sf_hot and fs_cold), and the crossings are corners of the block configuration:

| Corner | Process | VDD, V | Temperature, C | Passives |
|---|---|---|---|---|
| ff_low_hot | ff | 1.08 | 105 | typical |
| ss_cold_bcs | ss | 1.08 | -40 | bcs |
| ff_hot_wcs | ff | 1.32 | 105 | wcs |
| ss_hot | ss | 1.08 | 105 | wcs |
| ff_cold | ff | 1.32 | -40 | bcs |
| fs_low | fs | 1.08 | -40 | typical |
| sf_high | sf | 1.32 | 105 | typical |

## Runs
Every figure below is from the schematic on commit 0b092fa, whose cells are those of commit cf9b8f1: the monitor with DONE, its doubled copies and held-on skew, the strobe drivers sized for the column's loads and the ten-inverter low-phase delay. The benches were run by the make targets, with at most eight ngspice runs at a time on the machine.

| Target | Wall time, s | CPU time, s |
|---|---|---|
| `make err-capture JOBS=1` | 2487 | 2466 |
| `make err-reads JOBS=4` | 1650 | 6458 |
| `make err-long-high JOBS=2` | 170 | 336 |
| `make err-supplies JOBS=1` | 1413 | 1407 |

The start-up and detect benches at the crossings (`make err-crossings`) were not rerun here. Their figures below are those of the note Corner crossings, run on commit cf9b8f1 with the same cells.

The benches needed five changes, each in the bench only:

- At ss_cold the strobe timing copy found no operating point, and the deck went on with the placeholder strobe times written in it (note Error register case benches ran on placeholder strobes at ss_cold). Every case deck now has `.options rshunt=1e12`, as the slice benches have, and the capture bench also prints the leads of FLAG and DONE over the capture (commit 4b3957f).
- The capture bench set its 3x scale from one trial at scale 3, which gave 2.90 times the healthy fall at tt and ff_cold. It now takes a second trial, which reaches 2.99 to 3.01 at ten corners and 3.10 at tt and ff_cold (commit e4b9968).
- The near-trip search was judged on the second read after the bench's start, which can flag a cell that the settled reads leave unflagged (note Cell just above the second read's trip point unflagged in later reads). It is now judged on the third read (commit 70a5f2d). The fixed 60 and 300 fF loads of the 4x cell left BL between V_H and V_L at the capture at a few corners only, so a search for that load was added (commit fe9b714).
- At the deck's reltol of 1e-3 the near-trip reads disagreed at four corners, and copies of the deck at ss_cold put the overlap window 25 to 40 ps wider than at reltol 1e-4. The near-trip search and its reads now run at 1e-4 (commit cac354f).
- The long high-phase bench stopped with a time step too small at ff_hot, and its reads now take a 50 ps step (note Long high-phase bench stopped at ff_hot).

The runs on commit 324cc88, before the held-on skew, the strobe drivers' sizing and the low-phase delay, are superseded except where a note quotes them.

## Healthy and 3x reads
`err_capture` reads a healthy cell on BL and on BLB from ERR = 1, and a 3x cell on each from ERR = 0. Two trials set the 3x scale, the fall taken as a power of the scale, and the bench prints the fall ratio that the 3x reads reached. The DONE lead and the holds are the smaller of the BL and BLB reads.

| Corner | Capture after CLK, ns | Capture after PCHB, ps | Healthy fall, ns | ERR, BL / BLB read | DONE lead, ns | DONE hold, ps | errb hold, ps | CLR hold, ps |
|---|---|---|---|---|---|---|---|---|
| tt | 1.03 | 271 | 0.371 | 0, 0 | 3.48 | 95 | 221 | 280 |
| ss_cold | 1.58 | 424 | 0.355 | 0, 0 | 3.11 | 151 | 372 | 431 |
| ff_hot | 0.76 | 195 | 0.423 | 0, 0 | 3.49 | 75 | 161 | 201 |
| sf_hot | 1.24 | 318 | 0.603 | 0, 0 | 2.84 | 129 | 296 | 318 |
| fs_cold | 0.86 | 230 | 0.244 | 0, 0 | 3.91 | 70 | 167 | 235 |
| ff_low_hot | 1.02 | 261 | 0.522 | 0, 0 | 3.09 | 93 | 212 | 273 |
| ss_cold_bcs | 1.58 | 424 | 0.355 | 0, 0 | 3.07 | 151 | 372 | 431 |
| ff_hot_wcs | 0.76 | 195 | 0.423 | 0, 0 | 3.52 | 75 | 161 | 201 |
| ss_hot | 1.59 | 416 | 0.627 | 0, 0 | 2.48 | 179 | 400 | 442 |
| ff_cold | 0.71 | 186 | 0.241 | 0, 0 | 4.03 | 55 | 134 | 180 |
| fs_low | 1.30 | 349 | 0.297 | 0, 0 | 3.40 | 107 | 270 | 372 |
| sf_high | 0.90 | 229 | 0.471 | 0, 0 | 3.39 | 95 | 208 | 231 |

The capture comes 0.71 to 1.59 ns after the clock's fall and 186 to 424 ps after PCHB's. The healthy read is 0 everywhere, with DONE at least 2.48 ns before the capture (ss_hot) and held 55 ps (ff_cold) or more after it. CLR rises 180 ps or more after the capture against the 50 ps budget.

| Corner | Scale | Fall ratio, BL / BLB | ERR | FLAG lead, ps | DONE lead, ps | DONE hold, ps | FLAG hold, ps |
|---|---|---|---|---|---|---|---|
| tt | 3.476 | 3.10, 3.10 | 1, 1 | 2592 | 2358 | 74 | 340 |
| ss_cold | 2.845 | 3.00, 3.00 | 1, 1 | 2146 | 1987 | 122 | 518 |
| ff_hot | 3.466 | 3.00, 2.99 | 1, 1 | 2594 | 2366 | 61 | 246 |
| sf_hot | 3.361 | 3.00, 3.00 | 1, 1 | 1575 | 1241 | 96 | 395 |
| fs_cold | 3.111 | 3.00, 3.00 | 1, 1 | 3355 | 3224 | 53 | 281 |
| ff_low_hot | 3.681 | 3.00, 2.99 | 1, 1 | 1959 | 1650 | 71 | 332 |
| ss_cold_bcs | 2.845 | 3.00, 3.00 | 1, 1 | 2121 | 1942 | 122 | 518 |
| ff_hot_wcs | 3.466 | 3.00, 2.99 | 1, 1 | 2602 | 2395 | 61 | 246 |
| ss_hot | 3.308 | 3.01, 3.01 | 1, 1 | 977 | 610 | 127 | 525 |
| ff_cold | 3.510 | 3.10, 3.10 | 1, 1 | 3474 | 3325 | 43 | 223 |
| fs_low | 3.115 | 3.00, 3.00 | 1, 1 | 2684 | 2488 | 81 | 437 |
| sf_high | 3.249 | 3.00, 3.00 | 1, 1 | 2416 | 2191 | 80 | 289 |

Every 3x read gives ERR = 1. FLAG leads the capture by 977 ps (ss_hot) or more and DONE by 610 ps (ss_hot) or more, so both budgets, 0.5 and 0.3 ns, hold at all twelve corners. On commit 324cc88, before the low-phase delay, DONE led by only 203 ps at ss_hot (note 3x cell decided too close to the capture at ss 1.08 V 105 C). A 3x read holds DONE 43 ps (ff_cold) to 127 ps (ss_hot) after the capture, and FLAG 223 ps or more. At tt and ff_cold the two trials reached a fall ratio of 3.10 rather than 3.0, so those reads are slightly slower than 3x.

## Precharge start moved
The same bench moves PCHB's fall by -300, -150 and +300 ps against the timing copy's and reads a healthy and a 3x cell on BL at each shift. The table gives the healthy read's ERR and its DONE hold.

| Corner | -300 ps: ERR / DONE hold, ps | -150 ps | +300 ps | 3x ERR at the three shifts |
|---|---|---|---|---|
| tt | 0 / -205 | 0 / -53 | 0 / 400 | 1, 1, 1 |
| ss_cold | 0 / -154 | 0 / -1 | 0 / 468 | 1, 1, 1 |
| ff_hot | 1 / -213 | 0 / -76 | 0 / 377 | 1, 1, 1 |
| sf_hot | 0 / -161 | 0 / -25 | 0 / 430 | 1, 1, 1 |
| fs_cold | 1 / -224 | 0 / -80 | 0 / 375 | 1, 1, 1 |
| ff_low_hot | 0 / -200 | 0 / -55 | 0 / 393 | 1, 1, 1 |
| ss_cold_bcs | 0 / -154 | 0 / -1 | 0 / 468 | 1, 1, 1 |
| ff_hot_wcs | 1 / -213 | 0 / -76 | 0 / 377 | 1, 1, 1 |
| ss_hot | 0 / -122 | 0 / 25 | 0 / 483 | 1, 1, 1 |
| ff_cold | 1 / -240 | 0 / -93 | 0 / 352 | 1, 1, 1 |
| fs_low | 0 / -193 | 0 / -50 | 0 / 404 | 1, 1, 1 |
| sf_high | 1 / -197 | 0 / -55 | 0 / 403 | 1, 1, 1 |

With the precharge 300 ps early, DONE falls ahead of the capture at every corner, and at ff_hot, fs_cold, ff_hot_wcs, ff_cold and sf_high `errb` follows it in time to flag the healthy read (note Healthy read flagged when the precharge starts 300 ps early). At -150 ps DONE falls up to 93 ps ahead of the capture (ff_cold) and no read is flagged. The 3x read is flagged at every shift.

## Cell just above the trip point
`err_cases` bisects the critical cell's scale between 1.6 and 3.6 in four trials, each a run of three reads judged on the third, and then reads the first flagged scale four times in a row. The fall ratio is that of the second of the four reads over the bench's own healthy read. The leads are the smallest over the reads in which FLAG or DONE rose before the capture, and "DONE after FLAG" is DONE's rise minus FLAG's in those reads.

| Corner | Unflagged / flagged scale | Fall ratio at the flagged scale | ERR, four reads | FLAG lead, smallest, ps | DONE lead, smallest, ps | DONE after FLAG, ps |
|---|---|---|---|---|---|---|
| tt | 1.850 / 1.975 | 1.91 | 1 1 1 1 | 3068 | 3038 | 27 to 42 |
| ss_cold | 1.975 / 2.100 | 2.19 | 1 1 1 1 | 2427 | 2450 | -27 to 18 |
| ff_hot | 1.850 / 1.975 | 1.89 | 1 1 1 1 | 3038 | 3009 | 28 to 32 |
| sf_hot | 1.850 / 1.975 | 1.91 | 1 1 1 1 | 2227 | 2159 | 66 to 74 |
| fs_cold | 1.850 / 1.975 | 1.91 | 0 1 1 1 | 3603 | 3593 | 9 to 19 |
| ff_low_hot | 1.850 / 1.975 | 1.85 | 1 1 1 1 | 2537 | 2514 | 23 to 39 |
| ss_cold_bcs | 1.850 / 1.975 | 2.05 | 0 1 1 1 | 2521 | 2489 | 32 to 35 |
| ff_hot_wcs | 1.975 / 2.100 | 1.99 | 1 1 1 1 | 3009 | 2969 | 34 to 42 |
| ss_hot | 1.850 / 1.975 | 1.92 | 1 1 1 1 | 1686 | 1669 | 10 to 39 |
| ff_cold | 1.850 / 1.975 | 1.90 | 1 1 1 1 | 3764 | 3738 | 26 to 30 |
| fs_low | 1.850 / 1.975 | 1.96 | 1 1 1 0 | 2950 | 2986 | -45 to 55 |
| sf_high | 1.850 / 1.975 | 1.93 | 1 1 1 1 | 2897 | 2856 | 37 to 46 |

The cell at the first flagged scale (fall ratio 1.85 to 2.19) is flagged in all four reads at nine corners. At fs_cold and ss_cold_bcs the first of the four reads is not flagged, and at fs_low the fourth, each with ERR = 0 (note Cell at the first flagged scale unflagged in one of four reads). In those reads FLAG did not rise at all (at fs_cold and ss_cold_bcs not before the next read, at fs_low not before the run's end 1.7 ns after the capture), and DONE rose 2.49 ns or more before the capture, so the read was decided unflagged: the overlap at that scale is a few picoseconds wide and sets the latch in some reads and not in others. The trials show the same spread: at fs_cold and ss_cold_bcs the trial at the flagged scale was flagged in its first and third reads and not in its second, and at sf_hot the trial one step lower (scale 1.85) in its second read only. Every read one bisection step higher (scale 2.1, in the second trial of the search) was flagged in all three of its reads at all twelve corners.

Where FLAG does set, it leads the capture by 1.69 ns (ss_hot) or more, and DONE rises from 45 ps before FLAG (fs_low) to 74 ps after it (sf_hot). Both have settled long before the capture, so the race between FLAG and DONE never reaches the register.

## Dead cell and unfinished reads
Each of these is one read from ERR = 0, with the register's inputs printed at the capture. The dead cell's wordline stays low. The 4x cell (scale 4) sits on extra bitline capacitance: a search between 0 and 300 fF for a load that leaves its BL between V_H and V_L at the capture (PULSE risen, LOW still high), and fixed loads of 60 and 300 fF.

| Corner | Dead: ERR | Between: extra bitline, fF | BL at capture, V | FLAG_T, DONE_T | ERR | +60 fF: BL at capture, V | ERR | +300 fF: BL at capture, V | ERR |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 75.0 | 0.86 | 0, 0 | 1 | 0.83 | 1 | 1.05 | 1 |
| ss_cold | 1 | 37.5 | 0.81 | 0, 0 | 1 | 0.84 | 1 | 0.98 | 1 |
| ff_hot | 1 | 75.0 | 0.94 | 0, 0 | 1 | 0.91 | 1 | 1.15 | 1 |
| sf_hot | 1 | 37.5 | 0.90 | 0, 0 | 1 | 0.91 | 1 | 1.00 | 1 |
| fs_cold | 1 | 112.5 | 0.83 | 0, 0 | 1 | 0.67 | 1 | 1.08 | 1 |
| ff_low_hot | 1 | 37.5 | 0.79 | 0, 0 | 1 | 0.82 | 1 | 0.97 | 1 |
| ss_cold_bcs | 1 | 37.5 | 0.81 | 0, 0 | 1 | 0.84 | 1 | 0.98 | 1 |
| ff_hot_wcs | 1 | 75.0 | 0.94 | 0, 0 | 1 | 0.91 | 1 | 1.15 | 1 |
| ss_hot | 1 | 18.8 | 0.91 | 0, 0 | 1 | 0.93 | 1 | 1.01 | 1 |
| ff_cold | 1 | 112.5 | 0.80 | 1, 0 | 1 | 0.67 | 1 | 1.06 | 1 |
| fs_low | 1 | 75.0 | 0.70 | 0, 0 | 1 | 0.66 | 1 | 0.93 | 1 |
| sf_high | 1 | 37.5 | 0.99 | 1, 0 | 1 | 1.02 | 1 | 1.19 | 1 |

The dead cell gives ERR = 1 at every corner, with both DONEs low. The searched load leaves BL 0.70 to 0.99 V at the capture with PULSE risen and LOW still high, so the cell has passed V_H and not V_L. Its DONE is not up, and ERR = 1 at every corner, through the completion term and, at ff_cold and sf_high, through FLAG_T as well. The fixed 60 fF load reaches that state at tt, ff_hot, ff_hot_wcs, fs_low and sf_high. At fs_cold and ff_cold the 60 fF read has passed V_L by the capture, with FLAG and DONE both set, and at the other five its BL has not reached V_H. The 300 fF read passes neither point anywhere. All give ERR = 1.

## Pulse on the idle bitline
The cell stays dead, and a bench NMOS pulls BLB down for 70 or 150 ps while ARM is high. A bench PMOS restores BLB 1 ns later, so the pulse recovers. ERR must be 1, because BL never completes.

| Corner | 70 ps: BLB lowest, V | PULSE_C rose, LOW_C fell | FLAG_C | DONE_C peak / VDDM | ERR | 150 ps: BLB lowest, V | PULSE_C rose, LOW_C fell | FLAG_C | DONE_C peak / VDDM | ERR |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.73 | 0, 0 | 0 | 0.000 | 1 | 0.43 | 1, 0 | 1 | 0.001 | 1 |
| ss_cold | 0.83 | 0, 0 | 0 | 0.000 | 1 | 0.63 | 0, 0 | 0 | 0.000 | 1 |
| ff_hot | 0.64 | 1, 0 | 1 | 0.001 | 1 | 0.30 | 0, 1 | 0 | 0.004 | 1 |
| sf_hot | 0.79 | 0, 0 | 0 | 0.000 | 1 | 0.59 | 0, 0 | 0 | 0.000 | 1 |
| fs_cold | 0.62 | 1, 0 | 1 | 0.001 | 1 | 0.23 | 0, 1 | 0 | 0.003 | 1 |
| ff_low_hot | 0.66 | 0, 0 | 0 | 0.000 | 1 | 0.41 | 1, 0 | 1 | 0.002 | 1 |
| ss_cold_bcs | 0.83 | 0, 0 | 0 | 0.000 | 1 | 0.63 | 0, 0 | 0 | 0.000 | 1 |
| ff_hot_wcs | 0.64 | 1, 0 | 1 | 0.001 | 1 | 0.30 | 0, 1 | 0 | 0.004 | 1 |
| ss_hot | 0.83 | 0, 0 | 0 | 0.000 | 1 | 0.64 | 0, 0 | 0 | 0.000 | 1 |
| ff_cold | 0.56 | 1, 0 | 1 | 0.002 | 1 | 0.18 | 0, 1 | 0 | 0.003 | 1 |
| fs_low | 0.69 | 0, 0 | 0 | 0.000 | 1 | 0.43 | 1, 0 | 1 | 0.001 | 1 |
| sf_high | 0.82 | 0, 0 | 0 | 0.000 | 1 | 0.50 | 1, 0 | 1 | 0.001 | 1 |

ERR is 1 at every corner and both widths, and DONE_C never rises above 0.004 VDDM. At ff_hot, fs_cold, ff_hot_wcs and ff_cold the 70 ps pulse takes BLB below V_H but not V_L, BLB stays there until the restore 1 ns later, and the long PULSE_C sets FLAG_C. The 150 ps pulse does the same at tt, ff_low_hot, fs_low and sf_high. At the four fast corners it takes BLB below V_L, so LOW_C falls, but BLB crosses from V_H to V_L so fast that PULSE_C does not reach VDDM/2, and DONE_C stays low with LOW_C low, so `passed` never rose. At the slow corners BLB stays above V_H. Wherever no flag sets, ERR comes from the completion term.

## Two rows
Row a (holding 0, on BL) and row 14 (holding 1, on BLB) are selected in the same read, first with two healthy cells and then with row a at a third of its widths.

| Corner | Equal: FLAG_T, FLAG_C | DONE_T, DONE_C | DONE_C peak / VDDM | BL, BLB at capture, V | Cells a, 14 after (were 0, 1) | ERR | 1/3 width: FLAGs | DONEs | Cell a after (was 0) | ERR |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1, 1 | 1, 0 | 0.00 | 0.82, 1.03 | 0, 0 | 1 | 0, 0 | 0, 1 | 1 | 0 |
| ss_cold | 1, 1 | 1, 0 | 0.00 | 0.94, 0.96 | 0, 0 | 1 | 0, 0 | 0, 1 | 1 | 0 |
| ff_hot | 1, 1 | 1, 0 | 0.76 | 0.91, 1.12 | 0, 0 | 1 | 0, 0 | 0, 1 | 1 | 0 |
| sf_hot | 0, 0 | 1, 0 | 0.94 | 0.79, 0.92 | 0, 0 | 0 | 0, 0 | 0, 1 | 1 | 0 |
| fs_cold | 1, 1 | 1, 0 | 0.00 | 0.88, 1.14 | 0, 0 | 1 | 0, 0 | 0, 1 | 1 | 0 |
| ff_low_hot | 1, 1 | 1, 0 | 0.50 | 0.74, 0.92 | 0, 0 | 1 | 0, 0 | 0, 1 | 1 | 0 |
| ss_cold_bcs | 1, 1 | 1, 0 | 0.00 | 0.94, 0.96 | 0, 0 | 1 | 0, 0 | 0, 1 | 1 | 0 |
| ff_hot_wcs | 1, 1 | 1, 0 | 0.76 | 0.91, 1.12 | 0, 0 | 1 | 0, 0 | 0, 1 | 1 | 0 |
| ss_hot | 1, 1 | 1, 1 | 0.95 | 0.86, 0.90 | 0, 0 | 1 | 0, 0 | 0, 1 | 1 | 0 |
| ff_cold | 1, 1 | 1, 0 | 0.00 | 0.95, 1.15 | 0, 0 | 1 | 0, 0 | 0, 1 | 1 | 0 |
| fs_low | 1, 1 | 0, 0 | 0.00 | 0.68, 0.92 | 0, 0 | 1 | 0, 0 | 0, 1 | 1 | 0 |
| sf_high | 0, 0 | 1, 0 | 0.77 | 0.96, 1.13 | 0, 0 | 0 | 1, 0 | 0, 1 | 1 | 1 |

With two healthy cells, row 14's cell flips in every read. ERR is 1 at ten corners, through both flags or, at fs_low, through both DONEs low. At sf_hot and sf_high no flag sets, DONE_C rises and then falls again once the flipped cell lifts BLB back above V_L, and ERR is 0 (note Two selected rows read with ERR low). With row a at a third of its widths, that cell flips instead, BLB alone completes, and ERR is 0 at eleven corners and 1 at sf_high, where FLAG_T set. This is design review R47, which the datasheet does not cover, since double selection is a decoder fault.

## Write, read, idle, read
The critical cell holds 0 and the register starts at 1. The cell is written with 1, read, left for an idle cycle and read again. ERR is sampled at the end of each cycle.

| Corner | ERR, write | read | idle | read | Cell after the write | Q, reads |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 1 | 1, 1 |
| ss_cold | 0 | 0 | 0 | 0 | 1 | 1, 1 |
| ff_hot | 0 | 0 | 0 | 0 | 1 | 1, 1 |
| sf_hot | 0 | 0 | 0 | 0 | 1 | 1, 1 |
| fs_cold | 0 | 0 | 0 | 0 | 1 | 1, 1 |
| ff_low_hot | 0 | 0 | 0 | 0 | 1 | 1, 1 |
| ss_cold_bcs | 0 | 0 | 0 | 0 | 1 | 1, 1 |
| ff_hot_wcs | 0 | 0 | 0 | 0 | 1 | 1, 1 |
| ss_hot | 0 | 0 | 0 | 0 | 1 | 1, 1 |
| ff_cold | 0 | 0 | 0 | 0 | 1 | 1, 1 |
| fs_low | 0 | 0 | 0 | 0 | 1 | 1, 1 |
| sf_high | 0 | 0 | 0 | 0 | 1 | 1, 1 |

The write loads ERR with 0 from its starting 1, both reads return the written 1 with ERR = 0, and the idle cycle gives 0, at every corner.

## 100 ns high phase

`err_long_high` stretches the high phase to 100 ns (period 110 ns). It reads a healthy cell on BL and on BLB from ERR = 1, and a dead cell (wordline held low) from ERR = 0 twice, once with the column's cells as in the other benches and once with every cell inverted, so that the leakage into the unselected cells is turned round.

| Corner | Healthy, BL / BLB read: ERR | DONE of the read side at the capture | Dead, as stored / inverted: ERR | Dead: FLAGs, DONEs at the capture | Dead: BL, BLB at the capture, V |
|---|---|---|---|---|---|
| ff_hot | 0, 0 | 1, 1 | 1, 1 | 0, 0 | 1.27, 1.27 |
| ff_cold | 0, 0 | 1, 1 | 1, 1 | 0, 0 | 1.32, 1.32 |

For the dead cell neither flag is set and neither DONE is high at the capture, so ERR is 1 at both corners either way round. The healthy read keeps its DONE to the capture and gives 0. A high phase of microseconds, where the floating bitlines droop past V_L, is outside the datasheet and is not run here (note Dead cell unreported in a 100 us high phase).

## VDD and VDDM apart
`err_supplies` reruns the timing copy at each pair of supplies and reads a healthy cell from ERR = 1. The first two pairs, the two ends apart on the slice's 6 fF of wire, also read a cell narrowed 3.6 times from ERR = 0. The other pairs hold VDD at 1.08 V with VDDM from 1.08 to 1.32 V, and VDD at 1.32 V with VDDM at 1.08 V, on 13 fF (about a 30 fF bitline). The corner gives process and temperature.

| Corner | Pair | VDD / VDDM, V | Wire, fF | Healthy fall, ns | Healthy ERR | DONE lead, ns | DONE hold, ps | 3.6x fall, ns | 3.6x ERR |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 1 | 1.08 / 1.32 | 6 | 0.655 | 0 | 3.30 | 170 | 2.13 | 1 |
| ss_hot | 2 | 1.32 / 1.08 | 6 | 0.475 | 0 | 2.44 | 128 | 1.56 | 1 |
| ss_hot | 3 | 1.08 / 1.08 | 13 | 0.784 | 0 | 2.23 | 247 |  |  |
| ss_hot | 4 | 1.08 / 1.20 | 13 | 0.800 | 0 | 2.74 | 238 |  |  |
| ss_hot | 5 | 1.08 / 1.26 | 13 | 0.805 | 0 | 2.94 | 233 |  |  |
| ss_hot | 6 | 1.08 / 1.32 | 13 | 0.808 | 0 | 3.10 | 233 |  |  |
| ss_hot | 7 | 1.32 / 1.08 | 13 | 0.589 | 0 | 2.23 | 171 |  |  |
| ff_hot | 1 | 1.08 / 1.32 | 6 | 0.536 | 0 | 3.52 | 92 | 1.59 | 1 |
| ff_hot | 2 | 1.32 / 1.08 | 6 | 0.408 | 0 | 3.08 | 68 | 1.27 | 1 |
| ff_hot | 3 | 1.08 / 1.08 | 13 | 0.646 | 0 | 2.91 | 120 |  |  |
| ff_hot | 4 | 1.08 / 1.20 | 13 | 0.656 | 0 | 3.18 | 125 |  |  |
| ff_hot | 5 | 1.08 / 1.26 | 13 | 0.658 | 0 | 3.29 | 126 |  |  |
| ff_hot | 6 | 1.08 / 1.32 | 13 | 0.660 | 0 | 3.38 | 127 |  |  |
| ff_hot | 7 | 1.32 / 1.08 | 13 | 0.514 | 0 | 2.91 | 89 |  |  |
| ss_cold | 1 | 1.08 / 1.32 | 6 | 0.376 | 0 | 3.91 | 148 | 1.40 | 1 |
| ss_cold | 2 | 1.32 / 1.08 | 6 | 0.268 | 1 | none | none | 0.95 | 1 |
| ss_cold | 3 | 1.08 / 1.08 | 13 | 0.464 | 0 | 2.94 | 219 |  |  |
| ss_cold | 4 | 1.08 / 1.20 | 13 | 0.475 | 0 | 3.44 | 213 |  |  |
| ss_cold | 5 | 1.08 / 1.26 | 13 | 0.481 | 0 | 3.62 | 210 |  |  |
| ss_cold | 6 | 1.08 / 1.32 | 13 | 0.486 | 0 | 3.79 | 211 |  |  |
| ss_cold | 7 | 1.32 / 1.08 | 13 | 0.345 | 0 | 2.89 | 144 |  |  |

ERR is right in every read but one. At ss_cold with VDD at 1.32 V and VDDM at 1.08 V on 6 fF, the healthy read's 0.268 ns fall makes a pulse too narrow for the pulse detector's start latch at VDDM, neither DONE rises and ERR is 1 (note Healthy read flagged with VDDM 0.24 V below VDD at ss -40 C). On 13 fF the same pair reads right. With VDDM above VDD no healthy read sets a flag, up to 1.32 V against 1.08 V, on 6 and 13 fF. VDDM stays tied to VDD in use.

## Start-up
`startup` ramps both supplies over 10 ns with CLK high and no initial condition, holds CLK high 2 ns more, then writes a cell narrowed 3.6 times and reads it, a healthy cell and it again. `startup_cycles` counts the cycles until the slow cell is flagged and the healthy one is not in every later read. On commit cf9b8f1 (note Corner crossings) it is 2 at all seven crossings, so ERR is valid from the first read, within the limit of 2. CI runs the same bench at the five corners in sign-off.

## 3x detection in the slice
`detect` finds the 3x scale in the slice and reads the cell with both values between healthy reads, a write and an idle cycle. Its capture is ECLK's fall at 50 %, one inverter ahead of the register's `clkb`. On commit cf9b8f1 (note Corner crossings) it flags every 3x read at all seven crossings, with no wrong read, FLAG 0.80 ns or more and DONE 0.42 ns or more before the capture, both smallest at ss_hot, against the budgets of 0.5 and 0.3 ns. On commit 324cc88, before the low-phase delay, they were 0.386 and 0.020 ns there.

## Summary
| Case | Result | Figure |
|---|---|---|
| 3x cell, FLAG at least 0.5 ns before the capture | met at all twelve, on the block bench and in the slice | 977 ps (block) and 0.80 ns (slice), both at ss_hot |
| 3x cell, DONE at least 0.3 ns before the capture | met at all twelve, on the block bench and in the slice | 610 ps (block) and 0.42 ns (slice), both at ss_hot |
| Capture at least 50 ps ahead of CLR | met at all twelve | 180 ps at ff_cold |
| DONE hold after the capture | positive at all twelve | 43 ps (3x read, ff_cold) |
| Cell just above the trip point flagged in every read | met at nine corners; one of four reads unflagged at fs_cold, ss_cold_bcs and fs_low, with no FLAG rising in that read | every read flagged one bisection step higher; FLAG at least 1.69 ns before the capture where it sets |
| Dead cell | ERR = 1 at all twelve | both DONEs low |
| Cell past V_H and not V_L at the capture | ERR = 1 at all twelve | BL 0.70 to 0.99 V at the capture |
| Idle-bitline pulse that recovers, dead cell | ERR = 1 at all twelve, 70 and 150 ps | DONE_C at most 0.004 VDDM |
| Two rows, healthy cells | missed at sf_hot and sf_high (ERR = 0), met at ten | DONE_C rises and falls again before the capture |
| Two rows, one cell at a third of its widths | ERR = 0 at eleven corners (design review R47, bounded) | the weak cell flips |
| Write, read, idle, read | met at all twelve | ERR 0 in every cycle, Q right |
| 100 ns high phase, healthy and dead reads | met at ff_hot and ff_cold | dead: both DONEs and FLAGs low |
| VDD and VDDM 0.24 V apart | one healthy read flagged, ss_cold with VDDM below VDD on 6 fF | start latch not set |
| Precharge 300 ps early | healthy read flagged at ff_hot, fs_cold, ff_hot_wcs, ff_cold and sf_high; met at -150 and +300 ps | DONE 240 ps ahead of the capture (ff_cold) |
| Start-up count | 2 at all seven crossings (commit cf9b8f1) | limit 2 |

## Not run
- The cases were run on the schematic only, with no mismatch sample, and not on the drawn column's extraction.
- The block benches run at reltol 1e-3 outside the near-trip case, which runs at 1e-4.
- The 100 ns high phase was run at ff_hot and ff_cold only, and VDD and VDDM apart at ss_hot, ff_hot and ss_cold only. The largest VDD over VDDM at which the start latch still sets at ss -40 C was not searched.
- The start-up and detect benches were not rerun at the crossings here; their figures are from the note Corner crossings, on the same cells. The five corners are CI's sign-off run.
- High phases of microseconds with a dead cell have not been run on the register with DONE (note Dead cell unreported in a 100 us high phase).
