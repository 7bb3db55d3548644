# Monitor block benches

## Design

Each bitline has a transition detector and a pulse detector, and each column has one error register.

The transition detector has two four-inverter paths on the bitline. The high-point path starts with a 0.35/0.3 um PMOS against three stacked 0.2/0.13 um NMOS, and the low-point path with a 0.3/0.4 um NMOS against three stacked 0.2/0.13 um PMOS. Both first stages switch in weak inversion at ss_cold, so their mismatch over the narrow window between V_H and V_L sets most of the trip ratio's spread. They carry 0.38 um2 of gate per bitline, as much as the 4 % loading budget allows (note Larger detector first stages broke the loading row). A transmission-gate XNOR and an output inverter make PULSE, which is high while the bitline is between V_H and V_L, so its width is W = k T + s. LOW is the output of the low-point path.

The pulse detector's delay element is a pair of replica bitlines. Each is a read stack (access 0.19/1.75 um, held on, and pull-down 0.21/0.13 um, switched). Its load is the copies of the detector's first stages that it drives, each drawn twice in parallel at the detector's sizes, and a 1.45 x 1.45 um MIM capacitor behind a transmission gate. The doubled copies halve the copies' mismatch area without moving their switching points, and their gates take the place of the NMOS gate capacitor that the replica had before (note Parallel copies in place of the gate capacitor raised the trip ratio at ss_cold).

- While CLR is high the replica is precharged to VDDM and the MIM capacitor is emptied. When CLR falls the two share charge, so the replica rests at about 0.74 VDDM, above V_H at every corner, where the copies' high-point stages leak little.
- The first replica starts on the armed rising edge of PULSE (held by a latch) and drives a copy of the detector's low-point path up to its output inverter.
- The second starts on the falling edge of PULSE, about eight gate delays later, and drives a copy of the high-point path, the XNOR and the output inverter.
- The inner nodes of the PMOS stacks in the copies are tied to VDDM while CLR is high. They would otherwise keep the charge of the last discharge for many cycles at -40 C, and the first read after start-up would see a slower copy (note First read after start-up missed at ss_cold).
- The latch is set while the first replica has passed V_L and the second has not yet passed V_H, so the flag sets when W exceeds the first replica's pulse width. Once the second replica passes V_H, both replicas stop. CLR dominates the latch.

Both replicas start from the same rest level and fall at the bitline's slope at the trip point, so the head start above V_H and the first stages' lags cancel in D. The skew takes a few gate delays out of D, which cancels the overlap that the latch needs to set. It is four inverters, each with a held-on series device at either rail, which switch about half the charge of the eight plain inverters they replace (note Monitor power). That overlap is a gate-delay term, worth most of the trip ratio's spread over the corners, because it weighs most where gates are slow against the fall (ss_cold). With four inverters the slice tripped at 2.63 at ss_cold against 2.03 at tt, and six were enough while an NMOS gate capacitor on each replica, depleted below Vtn, shortened D at ss_cold.

Each pulse detector also reports when its comparison is over. DONE = passed and not LOW, so it rises once the second replica is past V_H, after which the overlap can no longer open, and the detector's own bitline is past V_L. An idle bitline whose pulse recovers never raises it. DONE comes one inverter and a NOR after `passed`, about the delay of the set-clear latch, so FLAG has settled when it rises. The low-point copy's output carries a dummy of that NOR, as LOW does.

The error register captures ERR = RD and (FLAGT or FLAGC or not (DONET xor DONEC)). A read in which neither bitline has finished its fall (a very slow or dead cell) and one in which both have (two rows selected) raise ERR. Inverters on DONET and DONEC and a complementary XNOR give `same`, and a gate whose three-high PMOS stack has `same` next to the output gives `errb`. A static master-slave flip-flop of clocked inverters and minimum devices (nets `m`, `mb`, `s`, `sb`) captures it on ECLK's falling edge, which the control block times after the replica wordline has fallen (note Control and row decoder). No delay in the register is matched to the pulse detector. The register runs on VDDM with the monitors, and so do the last stages of the ARM, CLR and ECLK drivers in the control block.

| Block | Ports |
|---|---|
| transition_detector | IN PULSE LOW VDDM VSS |
| pulse_detector | PULSE LOW ARM CLR FLAG DONE VDDM VSS |
| err_register | FLAGT FLAGC DONET DONEC RD CLK ERR VDD VSS (VDD tied to VDDM in the column) |

## Benches

- `benches/blocks/detector.sp` measures the healthy fall of one cell on 25 fF, then drives three detectors through 1 kOhm with linear ramps at that fall, at three times that fall and at a 20 ns full-swing fall. V_H and V_L are the input voltages at which the first stages cross mid-rail on the slow ramp. The input capacitance is the charge drawn over the slow ramp divided by VDD. Every output is loaded by a pulse detector and an error register.
- `benches/blocks/delay.sp` runs two pulse detectors with ARM high after a 5 ns precharge phase, beside one cell discharging 25 fF through a wordline with a 100 ps edge. One gets a long pulse and gives the first replica's delay (rising PULSE to the low-point copy's output). The other gets a 300 ps pulse and gives the second replica's delay (falling PULSE to the high-point copy's output). D is the first minus the second.
- `benches/blocks/trip_blocks.sp` places a degraded cell in row 15 of the slice's own column (`netlists/column.spice`: 15 cells, precharge, sense amplifier, write driver, wire and both monitors), drives the strobes from sources at the slice's ss_cold times (ARM 0.18 ns, PCHB 0.25 ns, CLR 0.34 ns, far-end wordline 0.73 ns and SAE 1.3 ns after the rising clock, capture 0.24 ns after the falling one), and bisects the scale until ERR is high 0.86 ns after the capture. It prints the fall there over the healthy fall. It then reruns the cell just above the trip point, where FLAG sets at the end of the overlap, which is the latest set for a read. The LOW margin is the fall of the register's `none` minus the rise of FLAG in that run, and it must be positive. The detector's low-point stack starts charged, as a write of the monitored value leaves it in the slice.
- Before the column was used, this bench put the monitor on a plain 25 fF capacitor. The column's bitline falls 3% to 9% faster than that (more at cold, where its junctions shrink), so the old bench read 0.1 to 0.3 lower than the slice.
- `benches/blocks/monitor.sp` has three columns (healthy cell, degraded cell, dead cell with its wordline held low), each with a cell on 25 fF bitlines, a PMOS precharge, two detectors, two pulse detectors and an error register whose ERR drives 20 fF and one sg13g2_buf_1. A first run sets the degraded cell's scale for a 3x fall by one proportional step. It then runs a read with a 4.75 ns high phase and an idle cycle. The 3x lead is the capture at the falling edge of ECLK minus the set of FLAG on the degraded column, with the wordline 0.5 ns after the clock. The energy is the VDDM charge of the healthy column's two monitors over the read cycle, including the precharge, halved.
- `benches/blocks/trip_ratio.tcl` combines the four into the table below.

The benches need a configuration of kind models whose library lists bitcell, transition_detector, pulse_detector and err_register, and whose `[spice]` include lists `benches/degraded_cell.spice`, as `benches/blocks/blocks.toml` does. The table was made from the schematic with a scratch configuration of that kind (CONFIG, run folder NAME) holding the same decks:

    signoff sim CONFIG detector delay --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2
    signoff sim CONFIG trip_blocks --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2
    signoff sim CONFIG monitor --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2
    tclsh benches/blocks/trip_ratio.tcl build/signoff/NAME.sim.detector+delay/spec build/signoff/NAME.sim.trip_blocks/spec build/signoff/NAME.sim.monitor/spec

On one thread a detector run takes about 32 s, a delay run about 8 s and a monitor run about 150 s at each corner. The trip_blocks run on the column takes 190 to 225 s of CPU at each corner on a loaded machine.

## Results

### Present monitor

Schematic, on commit eb4b79c, from the block search `signoff sim benches/blocks/blocks.toml trip_blocks --corner C` run one or two corners at a time. The trip ratio is nominal; the same search under mismatch is in the note Trip ratio under mismatch. The DONE and FLAG figures come from the read just above the trip point and are measured against the capture.

| corner | T_h (ps) | trip ratio, blocks | DONE after FLAG (ps) | DONE lead (ns) | FLAG lead (ns) |
|---|---|---|---|---|---|
| tt | 361 | 2.06 | 10.9 | 1.97 | 1.98 |
| ss_cold | 355 | 2.26 | -5.1 | 1.08 | 1.07 |
| ff_hot | 443 | 1.94 | 19.2 | 2.07 | 2.09 |
| sf_hot | 608 | 1.89 | 11.1 | 1.06 | 1.07 |
| fs_cold | 238 | 1.80 | -5.3 | 2.70 | 2.70 |

At ss_cold and fs_cold DONE rises about 5 ps before FLAG in that read, because the overlap just above the trip point is a runt that the latch resolves slowly. Both still lead the capture by more than a nanosecond there.

### Before the matching work

Schematic, on commit fc9da8e. The block search (`signoff sim benches/blocks/blocks.toml trip_blocks --corner C`) was run with the present pulse detector, and the slice's trip search (`signoff sim signoff/gourd.toml trip --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2`) with the whole present design. The LOW margins of the present error register are from the note Monitor power.

| corner | trip ratio, blocks | LOW margin (ps) | trip ratio, slice (ratio_0, ratio_1) |
|---|---|---|---|
| tt | 2.19 | 224 | 1.89 (1.93, 1.89) |
| ss_cold | 2.36 | 328 | 2.07 (2.12, 2.07) |
| ff_hot | 2.08 | 262 | 1.88 (1.91, 1.88) |
| sf_hot | 1.91 | 418 | 1.84 (1.87, 1.84) |
| fs_cold | 2.07 | 146 | 2.05 (2.05, 2.05) |

The tables below describe earlier cuts and are kept for their history.

### Trip ratio before the energy cut

Schematic. The block figures come from `signoff sim benches/blocks/blocks.toml trip_blocks --corner C`, one corner a run, with the error register's LOW path at eighteen inverters. The slice figures come from `signoff sim signoff/gourd.toml trip --corner C`, the worse of the two data values, with the bracket narrowed to 0.15 in scale (about 0.07 in ratio).

| corner | T_h on the column (ps) | trip ratio, blocks | LOW margin (ps) | T_h on the slice (ps) | trip ratio, slice (ratio_0, ratio_1) |
|---|---|---|---|---|---|
| tt | 349 | 2.04 | 136 | 351 | 1.91 (1.94, 1.91) |
| ss_cold | 341 | 2.31 | 188 | 351 | 2.21 (2.21, 2.21) |
| ff_hot | 411 | 1.92 | 82 | 403 | 1.97 (1.97, 1.97) |
| sf_hot | 560 | 1.94 | 157 | 568 | 1.80 (1.84, 1.80) |
| fs_cold | 228 | 2.15 | 12 | 233 | 1.97 (2.00, 1.97) |

The block search sits about 0.1 above the slice at tt and ss_cold and within 0.2 elsewhere. The margin of 12 ps at fs_cold led to two more inverters in the LOW path (twenty), after which the same bench gave 54 ps at fs_cold and 113 ps at ff_hot, with the trip ratio unchanged (2.15 and 1.92). Every slice run in the table has the twenty-inverter LOW path. The LOW path does not set the trip point, because a read at the trip point passes V_L long before the capture.

The same bench with the previous cut (four skew inverters, replica stacks at half the cell's widths) gave 2.72 at ss_cold, and the slice 2.03 at tt and 2.63 at ss_cold. With six skew inverters and half-width stacks the block search gave 1.83 at tt, 2.02 at ss_cold, 1.76 at ff_hot, 1.73 at sf_hot and 1.86 at fs_cold.

### Previous cut on 25 fF

The table below is kept for its detector and delay figures. It was made before the start-up fix, the six-inverter skew and the narrower replica stacks, with the bitline a plain 25 fF capacitor, so its trip ratios, D and energies no longer describe the design.

Schematic, every figure from the runs above at the corner of its row. The trip ratio (formula) is (D - s)/(k T_h) with k and s from the detector bench and D and T_h from the delay bench. The block trip ratio and the LOW margin come from `trip_blocks.sp`. The rest level is the first replica's voltage before the pulse, from the delay bench. The 3x ratio, 3x lead and energy come from `monitor.sp`.

| corner | V_H (V) | V_L (V) | rest (V) | k | s (ps) | D (ps) | T_h (ps) | trip ratio, formula | trip ratio, blocks | 3x ratio | 3x lead (ps) | LOW margin (ps) | C_in (fF) | energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.645 | 0.419 | 0.814 | 0.376 | 79 | 344 | 371 | 1.90 | 1.99 | 3.02 | 1527 | 122 | 3.58 | 100 |
| ss_cold | 0.505 | 0.364 | 0.702 | 0.262 | 154 | 405 | 385 | 2.49 | 2.30 | 3.01 | 549 | 144 | 3.29 | 75 |
| ff_hot | 0.759 | 0.433 | 0.938 | 0.494 | 47 | 443 | 420 | 1.91 | 1.79 | 3.00 | 1728 | 79 | 3.87 | 169 |
| sf_hot | 0.633 | 0.402 | 0.727 | 0.427 | 88 | 533 | 601 | 1.73 | 1.82 | 3.01 | 544 | 156 | 3.53 | 88 |
| fs_cold | 0.667 | 0.438 | 0.905 | 0.348 | 63 | 235 | 245 | 2.03 | 2.12 | 3.02 | 2211 | 63 | 3.66 | 120 |

At every corner the monitor bench left ERR low for the healthy read and set it for the 3x read and the dead cell, FLAG was clear at the end of the next low phase, and the idle cycle loaded ERR low. The energy limit of 120 fJ applies at tt. The block trip ratio is inside the budget of 1.7 to 2.4 at all five corners.

## Start-up and power on the slice

`benches/startup.tcl` ramps VDD, VDDM and CLK together over 10 ns through 0.5 ohm, holds CLK high for 2 ns, and then runs a write of 0 into a degraded cell (scale 3.4), a read of it, a read of row 14 (healthy, whatever the ramp left in it) and a second read of the degraded cell. No node gets an initial condition. `startup_cycles` is the first cycle, counted from 1 after power-up, from which every read is scored right. The search trials run `startup_cycles - 2` idle cycles before their write (`::gourd::slicerun::warmup`), which is none.

`benches/monpower.sp` reads a 0 in four cycles, so BL and its monitor swing in every one. It takes the column's VDDM over whole read cycles and one sixteenth of VDDMS, the supply of the ARM, CLR and ECLK drivers, and prints the sum at 100 MHz per column (`uw_per_column`) and per bitline (`uw_per_bitline`, half of it).

## Open items

- The detector, delay and monitor benches have not been rerun on the current design, so k, s, D, the 3x lead and the block energy in the older tables are from earlier cuts.
- The monitor power and its split on the present design are in the note Monitor power, and the trip ratio under mismatch in the note Trip ratio under mismatch.
- The error register's cases (idle-bitline pulse, two falling bitlines, long high phase, supplies apart) are in the note Error register cases.
