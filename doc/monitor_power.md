# Monitor power

The monitor power is the column's VDDM energy over a read cycle plus one sixteenth of the energy that the ARM, CLR and ECLK drivers draw from their own supply, over the column's two bitlines at 100 MHz. `benches/monpower.sp` reads a 0 in four cycles, so BL and its monitor swing in every one, and prints `uw_per_bitline`. The specification's limit is 15 uW at tt, which is 300 fJ a cycle for the column with its share of the drivers.

## Present design

The present monitor takes ERR from the monitors' own completion (DONE), so the error register's LOW path, its replica and the kit flip-flop are gone. With the strobe drivers sized for the column's measured loads and the held-on set-time skew, the schematic gives 11.65 uW per bitline at tt (232.7 fJ a column read with its share of the drivers), against the specification's 15 uW and the energy budget of 10 uW (section Attempts toward 10 uW). The budget is not met after three recorded attempts, and it stays in `signoff/pending` with this figure. The whole `.ci/run` on commit de0de63 gives 11.64 uW per bitline at tt on the same cells. The toggling nodes that will carry wire are counted on the present drawing by `make wire-report` (note Slice on the extracted column): 182 monitor and strobe nets a column, with 1,212 fF of toggling wire against the 55 fF budget.

On the present drawing's extraction, with its wire as drawn, the same bench gives 17.97 uW per bitline at tt: 324.6 fJ on the column's VDDM and one sixteenth of the drivers' 556.4 fJ (`make extracted-monpower`, commit 0b092fa, extracted layout, note Slice on the extracted column). That is 359.3 fJ a column read against the schematic's 232.7 fJ, so the drawing's wire adds 127 fJ. The monitor power of the budget case was not run.

The sections below, down to Attempts toward 10 uW, describe the first energy cut, made on the monitor with the LOW path, and are kept for their history.

## Result of the first energy cut

Schematic, `signoff sim signoff/gourd.toml monpower --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2` on commit fc9da8e. The row is judged at tt only, and the other corners are given for scale.

| Corner | Column VDDM (fJ) | Drivers (fJ) | uW per bitline |
|---|---|---|---|
| tt | 268.4 | 490.4 | 14.95 |
| ss_cold | 203.0 | 396.2 | 11.39 |
| ff_hot | 432.6 | 603.4 | 23.52 |
| sf_hot | 230.7 | 397.6 | 12.78 |
| fs_cold | 323.0 | 593.0 | 18.00 |

The row is met at tt with 0.05 uW to spare, which is less than one percent. Any later change that adds charge to the monitor will break it again, so the split below is the budget to work from.

The other monitor rows were run on the same commit, schematic, with `signoff sim signoff/gourd.toml BENCH --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2` (silent at tt and ss_cold only):

| Row | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| Trip ratio, worse of BL and BLB (trip) | 1.89 | 2.07 | 1.88 | 1.84 | 2.05 |
| 3x reads flagged, % (detect) | 100 | 100 | 100 | 100 | 100 |
| Flag set before the capture, 3x read, ns (detect) | 2.03 | 1.01 | 2.36 | 1.04 | 2.75 |
| Cycles after power-up until ERR is valid (startup) | 2 | 2 | 2 | 2 | 2 |
| Reads wrong with ERR low (silent), nominal and 30 samples | 0 | 0 | | | |
| False flags (checkerboard) | 0 | 0 | 0 | 0 | 0 |

Before the change the trip ratio was 2.03, 2.24, 1.96, 1.90 and 2.05. The checkerboard at 200 MHz flags every read at tt, ss_cold and sf_hot (before the change it was recorded doing so at tt and ss_cold), because ERR is only valid with a high phase of at least 4.75 ns.

## Where the energy goes

The split comes from a copy of the monpower deck in which every capital-commented section of the monitor cells, and each of the four strobe drivers, draws its supply through its own 0 V source. The copy's total agrees with the bench to 0.01 uW. It was made for this note and is not kept in the project. Energy is booked to the section whose devices draw it from the supply, so a node's charge goes to the stage that drives it.

| Block (tt, fJ a read cycle) | Before (e4f191b) | After (fc9da8e) |
|---|---|---|
| Transition detector, falling bitline | 37 | 33 |
| Transition detector, idle bitline | 0 | 0 |
| Pulse detector, falling bitline | 142 | 125 |
| Pulse detector, idle bitline | 27 | 21 |
| Error register | 215 | 90 |
| Column total | 421 | 268 |
| Drivers' share (one sixteenth) | 31 | 31 |

Inside the error register the kit flip-flop now takes 38 fJ, the skew chain 16, the replica 11, its clock inverter 8, the error condition 7, the sensing inverters 5 and the start gate 4. In the pulse detector of the falling bitline the two replicas take 30 fJ, the start latch that drives the first replica's stack 19, the skew chain with the second stack's gates 16, the high-point copy 22, the low-point copy 18 and the clear buffer 7.

## What was changed

Error register:

- The replica's pull-down is driven by go instead of the end of the skew chain, so the stack stops one gate after CLK falls. Before, it stayed on for the whole chain delay and fought the precharge (note Error register replica fought its precharge).
- The twenty plain inverters of the skew chain are five inverters of three stacked minimum devices and a plain one. A stacked stage has about a third of the switched charge of the plain stages whose delay it replaces.
- The replica is a minimum read stack on a 0.6/0.6 um gate capacitor, precharged to VDD with no MIM capacitor to share, and it is sensed by a plain inverter with a low switching point. Its long run from VDD replaces the copy of the high-point path, the share devices and the second clock inverter.
- The kit a21oi, or3 and and2 and the second clock inverter are built from minimum devices, because they toggle in every read. The first clock inverter is a 0.6/0.3 um pair. The kit flip-flop stays, because the generated contents set its internal nodes.

Pulse detector:

- Both replica stacks are at 0.19/1.5 um and 0.21/0.13 um, about a third of the cell's widths, with the gate capacitor at 0.7/0.7 um and the MIM capacitor at 1.75 x 1.75 um, scaled together so that D stays.
- The share transmission gates are 0.3 um instead of 0.6 um.

The transition detector and the strobe drivers are unchanged. The detector's 4 fJ drop comes from the lighter load of the new start gate on LOW.

## Attempts

Every figure is from the schematic at tt, from the metered copy of the monpower deck described above unless a command is named.

| Step | Change | Column (fJ) | uW per bitline |
|---|---|---|---|
| 0 | as on e4f191b (`signoff sim signoff/gourd.toml monpower --corner tt`) | 421.2 | 22.61 |
| 1 | stack pull-down on go, chain of five stacked stages, minimum-device error condition and clkd inverter | 348.8 | 18.99 |
| 2 | error register replica at half size, minimum-device start gate, pulse detector share gates at 0.3 um | 313.3 | 17.20 |
| 3 | pulse detector replicas at 0.19/1.5 um with their capacitors scaled, 0.6/0.3 um clock inverter (commit c84cb10) | 294.1 | 16.23 |
| 4 | pulse detector replicas at minimum width, overlap gate halved | not kept | |
| 5 | error register replica from VDD with no MIM capacitor, 0.35/0.35 um gate capacitor, high-point copy kept | 283.6 | 15.71 |
| 6 | the same replica on a 0.6/0.6 um gate capacitor, sensed by one low-threshold inverter (commit fc9da8e, `signoff sim signoff/gourd.toml monpower --corner tt`) | 268.4 | 14.95 |

Step 1 first used five stages of two stacked devices, which made the LOW path too fast (note Stacked skew chain left the LOW path too early). Step 4 raised the trip ratio at ss_cold to 2.52 and was dropped (note Minimum-width replica stack raised the trip ratio at ss_cold).

## Trip point and LOW margin

The pulse detector's change moves the trip point, and the error register's moves the LOW margin, the fall of `none` minus the rise of FLAG just above the trip point, which must stay positive. The block trip search (`signoff sim benches/blocks/blocks.toml trip_blocks --corner C`, schematic) gave:

| Corner | Trip ratio before | Trip ratio after step 3 | LOW margin before (ps) | LOW margin, step 6 (ps) | Healthy `none` fall before the capture, step 6 (ns) |
|---|---|---|---|---|---|
| tt | 2.21 | 2.19 | 162 | 224 | 2.56 |
| ss_cold | 2.39 | 2.36 | 263 | 328 | 1.77 |
| ff_hot | 2.14 | 2.08 | 119 | 262 | 2.71 |
| sf_hot | 1.96 | 1.91 | 232 | 418 | 1.82 |
| fs_cold | 2.05 | 2.07 | 143 | 146 | 3.04 |

The pulse detector did not change after step 3. The step-6 margins come from the trip_blocks deck cut down to its last run, at the scale that step 3's search found just above the trip point at each corner, with a healthy read added to show how early `none` falls before the capture. The cut-down deck was made for this note and is not kept. The macro figures on commit fc9da8e are in the README.

## What is left

- The flip-flop (38 fJ) is the largest single item in the error register. Its master latch follows D in every read, because `none` is high from the precharge until the LOW path ends. Avoiding that needs an error condition that is sampled only at the capture, which is a change of the register's principle.
- The pulse detector's replicas still discharge to 0 V in a healthy read (30 fJ). Stopping the first replica once it has passed V_L would save about 9 fJ, but it leaves a floating node that the leakage at ff_hot can move back, so it needs its own review.
- The copies of the detector's paths (40 fJ) carry the lag cancellation of the trip point and were left at the detector's sizes.
- The drivers' share is taken from the slice's lumped strobe loads, which are fifteen times the column's load as measured before this change. The column now loads CLR with 1.2 um less gate width and ECLK with about half the gate width it had, so the share in a real macro is somewhat lower than the bench shows until the lumped loads are measured again. They were measured again in step 1 of the attempts below.

## Attempts toward 10 uW

The energy budget is 10 uW per bitline at tt, which is 200 fJ a read cycle for the column with its sixteenth of the ARM, CLR and ECLK drivers. Every figure in this section is from the schematic at tt unless a corner is named. The energies come from `signoff sim signoff/gourd.toml monpower --corner tt --out build/energy/NAME` on the commit in the table, and the trip ratios from `signoff sim benches/blocks/blocks.toml trip_blocks --corner C`, one corner a run.

| Step | Change | Column (fJ) | Drivers (fJ) | uW per bitline | Trip tt | Trip ss_cold | Kept | Commit |
|---|---|---|---|---|---|---|---|---|
| 0 | as before this work | 215.4 | 619.0 | 12.70 | 2.06 | 2.26 | | 324cc88 |
| 1 | ARM, CLR and ECLK drivers sized for the column's measured loads, and the slice's lumped loads from the same measurement | 215.2 | 416.3 | 12.06 | 2.06 | 2.26 | yes | fda2ec1 |
| 2 | set-time skew of four inverters with held-on series devices in place of eight plain inverters | 207.0 | 416.6 | 11.65 | 2.00 | 2.23 | yes | e2dcffa |
| 3 | last skew stage gated by the start latch, so the second replica stops one gate after the stop begins | 210.6 | 416.8 | 11.83 | not run | not run | no | metered copy on e2dcffa |

The block trip search drives the strobes from sources and holds neither the control block nor the slice, so step 1 leaves its figures as in step 0 and it was not run again. Step 3 was run only on the metered copy described below, and it is in the note Early stop of the second replica moved its charge into the low-point load. The FLAG and DONE figures of the read just above the trip point are:

| Step | Corner | Trip ratio | DONE after FLAG (ps) | DONE lead (ns) | FLAG lead (ns) |
|---|---|---|---|---|---|
| 0 | tt | 2.06 | 15.2 | 1.96 | 1.98 |
| 0 | ss_cold | 2.26 | 5.1 | 1.08 | 1.08 |
| 2 | tt | 2.00 | 6.1 | 1.99 | 1.99 |
| 2 | ss_cold | 2.23 | 18.6 | 1.08 | 1.10 |

### Where the energy goes

The split comes from a copy of the monpower deck in which each capital-commented section of the monitor cells and of the control block's VDDM supply draws its current through its own 0 V source, as in the split above. The copy is not kept in the project, and its totals agree with the bench within 0.4 fJ.

| Block (fJ a read cycle) | Step 0 | Step 2 |
|---|---|---|
| Transition detector, falling bitline | 34.2 | 34.3 |
| Pulse detector, falling bitline | 148.4 | 139.4 |
| of which the two replicas | 37.6 | 37.5 |
| of which the low-point copy, the high-point copy and the two loads | 53.2 | 52.8 |
| of which the start latch | 15.5 | 15.5 |
| of which the falling-edge start | 9.2 | 9.1 |
| of which the set-time skew | 16.4 | 8.0 |
| of which the completion gate | 8.2 | 8.2 |
| of which the clear buffer | 6.4 | 6.4 |
| Both detectors of the idle bitline | 15.3 | 15.3 |
| Error register | 17.6 | 17.7 |
| Column | 215.5 | 206.7 |
| ARM driver | 85.2 | 75.1 |
| ECLK driver | 169.1 | 83.5 |
| CLR driver | 364.8 | 258.1 |
| Drivers' share (one sixteenth) | 38.7 | 26.0 |
| Column read with its share | 254.2 | 232.7 |

### Step 1, strobe drivers

The slice's loads on ARM, CLR and ECLK had been measured while the error register still had its LOW path on ECLK. They were measured again on commit 324cc88 with `signoff sim benches/blocks/blocks.toml strobe_loads --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2`. The slice keeps its rule of fifteen times the largest value over the corners plus 7 fF of wire, so no load is below fifteen times the tt measurement.

| Strobe | One column at tt (fF) | Largest, ff_hot (fF) | Slice load before (fF) | Slice load now (fF) |
|---|---|---|---|---|
| ARM | 1.87 | 1.99 | 38 | 37 |
| CLR | 7.40 | 7.98 | 152 | 127 |
| ECLK | 1.79 | 1.88 | 73 | 35 |

The other strobes were left as they were, although RD now measures 1.3 fF a column against the 3.1 fF from which its 54 fF was made. The drivers were then sized for the new loads:

| Devices (P/N, um) | Before | Now |
|---|---|---|
| ARM driver and its input inverter | 3/2, 1.2/0.8 | 2/1.4, 0.8/0.55 |
| ECLK driver, second and first stage | 5/3.5, 2.2/1.5, 0.9/0.6 | 2.5/1.75, 1.1/0.75, 0.45/0.3 |
| CLR NOR, devices on the delayed clear | 12/3 | 4/1 |
| Last two stages of the clear delay | 4/3, 1.5/1 | 1.5/1, 0.6/0.4 |

The CLR devices on lclki (8 um PMOS, 6 um NMOS) are unchanged, so CLR's release and lclki's load stay as they were. CLR's rise has the whole low phase to finish, so its PMOS stack is weaker. The strobe timing on the slice, `signoff sim benches/blocks/blocks.toml strobe_lead --corner tt,ss_cold,ff_hot,sf_hot,fs_cold`, on commits 324cc88 and fda2ec1:

| Figure (before / after) | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| CLR released before the row rises, ps | 132 / 155 | 230 / 262 | 92 / 112 | 158 / 190 | 111 / 129 |
| CLR rises after the ERR capture, ps | 280 / 302 | 446 / 468 | 197 / 214 | 323 / 338 | 236 / 258 |
| ARM 10% to 90%, ps | 107 / 147 | 151 / 208 | 81 / 109 | 119 / 161 | 93 / 128 |
| ECLK 10% to 90%, ps | 119 / 116 | 168 / 165 | 89 / 87 | 132 / 130 | 103 / 100 |

The capture edge moved by 4 ps or less. The checkerboard at tt on fda2ec1 (`signoff sim signoff/gourd.toml checkerboard --corner tt`) read every bit right with no false flag at 100 and 200 MHz, with a read access of 1.36 ns.

### Step 2, set-time skew

The eight minimum inverters that hold back the second replica's start were replaced by four inverters, each with a held-on series device at either rail (0.3/0.21 um PMOS, 0.15/0.21 um NMOS). A held-on stage has about the delay of two plain inverters for about the switched charge of one. The held length was chosen for D as before, on a copy of `benches/blocks/delay.sp` brought up to the present ports of the pulse detector and error register (kept under build/, not in the project):

| Skew | D at tt (ps) | D at ss_cold (ps) |
|---|---|---|
| eight plain inverters | 254.4 | 360.2 |
| four held-on stages, 0.2 um | 251.5 | 361.0 |
| four held-on stages, 0.21 um | 248.2 | 356.6 |
| four held-on stages, 0.26 um | 232.0 | 335.7 |

With 0.2 um the block search gave 2.04 at tt and 2.26 at ss_cold, but at ss_cold DONE rose 15.2 ps before FLAG in the read just above the trip point. That read lies in the same bisection step as before, only about 0.003 in scale closer to the trip point, where the latch resolves a runt overlap slowly. Reads at fixed scales showed the same curve shifted: DONE after FLAG was -15.5 ps at scale 2.1734 and 25.5 ps at 2.19, against 5.0 and 32.0 ps with the eight inverters. The 0.21 um hold puts D a few ps below the old skew at both corners, and the search then ends one step lower with DONE 18.6 ps after FLAG.

The slice's operating-point guesses (`benches/nodeset_slice.spice`, `benches/nodeset_trial.spice`) name the old skew's nodes, and ngspice stops on them with a `.nodeset` syntax error. The checkerboard, readmc and the slice trials (trip, detect, startup, silent) were therefore not run on step 2, and the guesses were not made again here. The slow-clock check, which takes no guess, gave no false flag and no wrong read at ff_hot on e2dcffa (`signoff sim signoff/gourd.toml slowclock --corner ff_hot`).

### What stands between 11.65 and 10 uW

Reaching 200 fJ needs another 33 fJ a column read. Most of what is left is set by the matching or by the strobe loads:

- The drivers' share is 26.0 fJ, of which about 19 fJ is the gate and wire load of sixteen columns on ARM, CLR and ECLK at one swing a cycle.
- The replicas (37.5 fJ) are recharged to VDDM from below 0.2 V after every read, and their capacitance is mostly the gates of the doubled copies. Stopping them sooner leaves them near a switching point of a copy or load, as step 3 showed.
- The copies and loads (52.8 fJ) and the transition detector (34.3 fJ) carry the matching and the lag cancellation of the trip point.
- The idle bitline's detectors (15.3 fJ) share and clear their replicas in every cycle.
- The start latch, falling-edge start, skew, completion and clear buffer (47.2 fJ) and the error register (17.7 fJ) are already at or near minimum devices. We estimate a few fJ from further trims there.
