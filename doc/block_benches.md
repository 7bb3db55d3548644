# Monitor block benches

## Design

Each bitline has a transition detector and a pulse detector, and each column has one error register.

The transition detector has two four-inverter paths on the bitline. The high-point path starts with a 0.5 um PMOS against three stacked minimum NMOS, and the low-point path with a 0.3/0.3 um NMOS against three stacked minimum PMOS. A transmission-gate XNOR and an output inverter make PULSE, which is high while the bitline is between V_H and V_L, so its width is W = k T + s. LOW is the output of the low-point path.

The pulse detector's delay element is a pair of replica bitlines. Each is the cell's read stack at half width (access 0.225/1.05 um, pull-down 0.25/0.13 um) on a 12.6 fF MIM capacitor, loaded by copies of both of the detector's first stages, and precharged to VDD while CLR is high. The first replica starts on the armed rising edge of PULSE (held by a latch) and drives a copy of the detector's low-point path up to its output inverter. The second starts on the falling edge of PULSE and drives a copy of the high-point path, the XNOR and the output inverter. The latch is set while the first replica has passed V_L and the second has not yet passed V_H, so the flag sets when W exceeds the first replica's pulse width. At the trip point both replicas fall at the bitline's slope, so the lags of the first stages cancel. Once the second replica passes V_H, both replicas stop. CLR dominates the latch.

The error register delays the falling edge of each LOW by copies of the XNOR, the output inverter, the overlap gate and both latch gates, plus two inverters. It captures RD and (FLAGT or FLAGC or both delayed LOW high) in a kit flip-flop clocked on the falling edge of ECLK.

| Block | Ports |
|---|---|
| transition_detector | IN PULSE LOW VDDM VSS |
| pulse_detector | PULSE ARM CLR FLAG VDDM VSS |
| err_register | FLAGT FLAGC LOWT LOWC RD CLK ERR VDD VSS |

## Benches

- `benches/blocks/detector.sp` measures the healthy fall of one cell on 25 fF, then drives three detectors through 1 kOhm with linear ramps at that fall, at three times that fall and at a 20 ns full-swing fall. V_H and V_L are the input voltages at which the first stages cross mid-rail on the slow ramp. The input capacitance is the charge drawn over the slow ramp divided by VDD. Every output is loaded by a pulse detector and an error register.
- `benches/blocks/delay.sp` runs two pulse detectors with ARM high after a 5 ns precharge phase, beside one cell discharging 25 fF through a wordline with a 100 ps edge. One gets a long pulse and gives the first replica's delay (rising PULSE to the low-point copy's output). The other gets a 300 ps pulse and gives the second replica's delay (falling PULSE to the high-point copy's output). D is the first minus the second.
- `benches/blocks/trip_blocks.sp` bisects the scale of a degraded cell on the bitline of one detector and pulse detector until FLAG first sets, and prints the fall time there over the healthy fall.
- `benches/blocks/monitor.sp` has three columns (healthy cell, degraded cell with `scale` = 3.35, dead cell with its wordline held low), each with a cell on 25 fF bitlines, a PMOS precharge, two detectors, two pulse detectors and an error register whose ERR drives 20 fF and one sg13g2_buf_1. It runs a read with a 4.75 ns high phase and then an idle cycle. The energy is the VDDM charge of the healthy column's two monitors over the read cycle, including the precharge, halved.
- `benches/blocks/trip_ratio.tcl` combines the three into the table below.

The benches need a configuration of kind models whose library lists bitcell, transition_detector, pulse_detector and err_register, and whose `[spice]` include lists `benches/degraded_cell.spice`. The table was made from the schematic with:

    signoff sim CONFIG detector delay --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2
    signoff sim CONFIG trip_blocks --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2
    signoff sim CONFIG monitor --corner tt,ss_cold -j 2
    tclsh benches/blocks/trip_ratio.tcl build/signoff/NAME.sim.detector+delay/spec build/signoff/NAME.sim.monitor/spec

On one thread a detector run takes about 32 s, a delay run about 8 s, a trip_blocks run about 50 s and a monitor run about 45 s at each corner.

## Results

Schematic, every figure from the runs above. The trip ratio (formula) is (D - s)/(k T_h) with k and s from the detector bench and D and T_h from the delay bench at the same corner. The block trip ratio comes from `trip_blocks.sp`. The 3x lead is the capture at the falling edge of ECLK minus the set of FLAG on the degraded column. The monitor bench was run at tt and ss_cold only.

| corner | V_H (V) | V_L (V) | k | s (ps) | D (ps) | T_h (ps) | trip ratio, formula | trip ratio, blocks | 3x lead (ps) | C_in (fF) | energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.645 | 0.419 | 0.376 | 80 | 343 | 371 | 1.89 | 1.98 | 1366 | 3.59 | 83 |
| ss_cold | 0.505 | 0.364 | 0.262 | 156 | 470 | 385 | 3.11 | 2.84 | -13 | 3.30 | 68 |
| ff_hot | 0.759 | 0.433 | 0.494 | 47 | 363 | 420 | 1.52 | 1.45 | not run | 3.88 | not run |
| sf_hot | 0.633 | 0.402 | 0.427 | 88 | 516 | 601 | 1.66 | 1.76 | not run | 3.54 | not run |
| fs_cold | 0.667 | 0.438 | 0.348 | 63 | 243 | 245 | 2.10 | 2.21 | not run | 3.67 | not run |

In the monitor bench at tt the healthy read left ERR low, the degraded read (3.19 times the healthy fall) and the dead cell set ERR, FLAG was clear at the end of the next low phase and the idle cycle loaded ERR low. At ss_cold FLAG set 13 ps after the capture for a read 3.52 times slow, so ERR stayed low for it.

## Open items

- The trip ratio still does not track within the specification's row of 1.5 to 2.7. The block trip ratio spans 1.45 (ff_hot) to 2.84 (ss_cold). Part of the spread is the MIM capacitor's corner (plus 10% at ss_cold, minus 10% at ff_hot), which the bitline does not share.
- The replicas start from VDD, which costs about 0.9 ns at ss_cold before the first replica reaches V_H, so the 3x deadline is missed there.
- The second replica's delay from the falling edge of PULSE (about 0.64 ns at fs_cold to 1.30 ns at ss_cold, from the delay bench) now sets the latest flag, and the error register's delay on LOW is much shorter, so the rule that LOW is seen only after a flag could have set is not met.
