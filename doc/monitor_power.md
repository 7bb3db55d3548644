# Monitor power

The monitor power is the column's VDDM energy over a read cycle plus one sixteenth of the energy that the ARM, CLR and ECLK drivers draw from their own supply, over the column's two bitlines at 100 MHz. `benches/monpower.sp` reads a 0 in four cycles, so BL and its monitor swing in every one, and prints `uw_per_bitline`. The specification's limit is 15 uW at tt, which is 300 fJ a cycle for the column with its share of the drivers.

## Result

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
- The drivers' share is taken from the slice's lumped strobe loads, which are fifteen times the column's load as measured before this change. The column now loads CLR with 1.2 um less gate width and ECLK with about half the gate width it had, so the share in a real macro is somewhat lower than the bench shows until the lumped loads are measured again.
