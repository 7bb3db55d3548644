# Monitor block benches

## Design

Each bitline has a transition detector and a pulse detector, and each column has one error register.

The transition detector has two four-inverter paths on the bitline. The high-point path starts with a 0.5 um PMOS against three stacked minimum NMOS, and the low-point path with a 0.3/0.3 um NMOS against three stacked minimum PMOS. A transmission-gate XNOR and an output inverter make PULSE, which is high while the bitline is between V_H and V_L, so its width is W = k T + s. LOW is the output of the low-point path.

The pulse detector's delay element is a pair of replica bitlines. Each is the cell's read stack at half width (access 0.3/1.5 um, pull-down 0.325/0.13 um). Its load is the copies of the detector's first stages that it drives, a 0.9/0.9 um NMOS gate capacitor and a 2.1 x 2.1 um MIM capacitor behind a transmission gate.

- While CLR is high the replica is precharged to VDDM and the MIM capacitor is emptied. When CLR falls the two share charge, so the replica rests at about 0.7 VDDM, a little above V_H at every corner, and no static current flows.
- The first replica starts on the armed rising edge of PULSE (held by a latch) and drives a copy of the detector's low-point path up to its output inverter.
- The second starts on the falling edge of PULSE, four inverters later, and drives a copy of the high-point path, the XNOR and the output inverter.
- The latch is set while the first replica has passed V_L and the second has not yet passed V_H, so the flag sets when W exceeds the first replica's pulse width. Once the second replica passes V_H, both replicas stop. CLR dominates the latch.

Both replicas start from the same rest level and fall at the bitline's slope at the trip point, so the head start above V_H and the first stages' lags cancel in D. The four inverters take a few gate delays out of D, which cancels the overlap that the latch needs to set. That overlap is a gate-delay term, worth about 0.45 of trip ratio per gate at ss_cold and under 0.1 at ff_hot. The NMOS gate capacitor loses charge below Vtn, which a bitline does not, so D shortens where Vtn is high (ss_cold) and lengthens where it is low (ff_hot).

The error register flags a read in which neither bitline has passed V_L. Its LOW path must never beat the latest flag set, so it is built from the same replica. An a21oi starts it when either LOW falls while CLK is high, sixteen inverters stand in for the pulse detector's start, skew, overlap gate and latch plus some margin, and the replica, its rest level and its high-point path copy the second replica. The replica is precharged while CLK is low and shares its charge when CLK rises. Three inverters then give `none`, and the register captures RD and (FLAGT or FLAGC or none) in a kit flip-flop on the falling edge of ECLK. Because the start is gated by CLK, the replica never fights its own precharge after the capture.

| Block | Ports |
|---|---|
| transition_detector | IN PULSE LOW VDDM VSS |
| pulse_detector | PULSE ARM CLR FLAG VDDM VSS |
| err_register | FLAGT FLAGC LOWT LOWC RD CLK ERR VDD VSS |

## Benches

- `benches/blocks/detector.sp` measures the healthy fall of one cell on 25 fF, then drives three detectors through 1 kOhm with linear ramps at that fall, at three times that fall and at a 20 ns full-swing fall. V_H and V_L are the input voltages at which the first stages cross mid-rail on the slow ramp. The input capacitance is the charge drawn over the slow ramp divided by VDD. Every output is loaded by a pulse detector and an error register.
- `benches/blocks/delay.sp` runs two pulse detectors with ARM high after a 5 ns precharge phase, beside one cell discharging 25 fF through a wordline with a 100 ps edge. One gets a long pulse and gives the first replica's delay (rising PULSE to the low-point copy's output). The other gets a 300 ps pulse and gives the second replica's delay (falling PULSE to the high-point copy's output). D is the first minus the second.
- `benches/blocks/trip_blocks.sp` bisects the scale of a degraded cell on the bitline of one detector, pulse detector and error register until FLAG first sets, and prints the fall time there over the healthy fall. It then reruns the cell just above the trip point, where FLAG sets at the end of the overlap, which is the latest set for a read. The LOW margin is the fall of the register's `none` minus the rise of FLAG in that run, and it must be positive.
- `benches/blocks/monitor.sp` has three columns (healthy cell, degraded cell, dead cell with its wordline held low), each with a cell on 25 fF bitlines, a PMOS precharge, two detectors, two pulse detectors and an error register whose ERR drives 20 fF and one sg13g2_buf_1. A first run sets the degraded cell's scale for a 3x fall by one proportional step. It then runs a read with a 4.75 ns high phase and an idle cycle. The 3x lead is the capture at the falling edge of ECLK minus the set of FLAG on the degraded column, with the wordline 0.5 ns after the clock. The energy is the VDDM charge of the healthy column's two monitors over the read cycle, including the precharge, halved.
- `benches/blocks/trip_ratio.tcl` combines the four into the table below.

The benches need a configuration of kind models whose library lists bitcell, transition_detector, pulse_detector and err_register, and whose `[spice]` include lists `benches/degraded_cell.spice`, as `benches/blocks/blocks.toml` does. The table was made from the schematic with a scratch configuration of that kind (CONFIG, run folder NAME) holding the same decks:

    signoff sim CONFIG detector delay --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2
    signoff sim CONFIG trip_blocks --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2
    signoff sim CONFIG monitor --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2
    tclsh benches/blocks/trip_ratio.tcl build/signoff/NAME.sim.detector+delay/spec build/signoff/NAME.sim.trip_blocks/spec build/signoff/NAME.sim.monitor/spec

On one thread a detector run takes about 32 s, a delay run about 8 s, a trip_blocks run about 80 s and a monitor run about 150 s at each corner.

## Results

Schematic, every figure from the runs above at the corner of its row. The trip ratio (formula) is (D - s)/(k T_h) with k and s from the detector bench and D and T_h from the delay bench. The block trip ratio and the LOW margin come from `trip_blocks.sp`. The rest level is the first replica's voltage before the pulse, from the delay bench. The 3x ratio, 3x lead and energy come from `monitor.sp`.

| corner | V_H (V) | V_L (V) | rest (V) | k | s (ps) | D (ps) | T_h (ps) | trip ratio, formula | trip ratio, blocks | 3x ratio | 3x lead (ps) | LOW margin (ps) | C_in (fF) | energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.645 | 0.419 | 0.814 | 0.376 | 79 | 344 | 371 | 1.90 | 1.99 | 3.02 | 1527 | 122 | 3.58 | 100 |
| ss_cold | 0.505 | 0.364 | 0.702 | 0.262 | 154 | 405 | 385 | 2.49 | 2.30 | 3.01 | 549 | 144 | 3.29 | 75 |
| ff_hot | 0.759 | 0.433 | 0.938 | 0.494 | 47 | 443 | 420 | 1.91 | 1.79 | 3.00 | 1728 | 79 | 3.87 | 169 |
| sf_hot | 0.633 | 0.402 | 0.727 | 0.427 | 88 | 533 | 601 | 1.73 | 1.82 | 3.01 | 544 | 156 | 3.53 | 88 |
| fs_cold | 0.667 | 0.438 | 0.905 | 0.348 | 63 | 235 | 245 | 2.03 | 2.12 | 3.02 | 2211 | 63 | 3.66 | 120 |

At every corner the monitor bench left ERR low for the healthy read and set it for the 3x read and the dead cell, FLAG was clear at the end of the next low phase, and the idle cycle loaded ERR low. The energy limit of 120 fJ applies at tt. The block trip ratio is inside the budget of 1.7 to 2.4 at all five corners.

## Open items

- The 3x lead is 549 ps at ss_cold and 544 ps at sf_hot with the wordline 0.5 ns after the clock. On the slice (CI's `signoff run`, schematic) the latch sets 0.95 ns before the capture at ss_cold and 1.07 ns at sf_hot in the reads that flag.
- On the slice the trip ratio is 2.07 at tt, 1.84 at ff_hot, 1.88 at sf_hot and 2.28 at fs_cold, close to the block search, but 3.50 at ss_cold against 2.30 here, so one of the detect bench's three 3x reads goes unflagged there. The note Trip ratio on the slice at ss_cold holds what is known.
- The LOW margin is smallest at fs_cold (63 ps) and ff_hot (79 ps), where gates are fast. It is a margin of gate delays on matched replicas, not a timing budget of its own.
- The monitor energy is 169 fJ at ff_hot and 120 fJ at fs_cold, where crowbar current in the replica's first stages is largest. The limit applies at tt only.
- The error register's replica is on VDD, so its energy is not in the VDDM figure.
