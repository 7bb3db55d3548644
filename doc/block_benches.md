# Monitor block benches

## Design

Each bitline has a transition detector and a pulse detector, and each column has one error register.

The transition detector has two four-inverter paths on the bitline. The high-point path starts with a 0.5 um PMOS against three stacked minimum NMOS, and the low-point path with a 0.3/0.3 um NMOS against three stacked minimum PMOS. A transmission-gate XNOR and an output inverter make PULSE, which is high while the bitline is between V_H and V_L, so its width is W = k T + s. LOW is the output of the low-point path.

The pulse detector's delay element is a replica bitline. Two copies of the cell's read stack (access 0.45/1.05 um in series with pull-down 0.5/0.13 um) discharge a 13.5 fF MIM capacitor while PULSE and ARM are both high. While CLR is high the replica node is biased at V_H by a power-gated copy of the detector's high-point first stage closed on itself, and a copy of the low-point path reports when the node passes V_L. Its discharge from V_H to V_L therefore carries the detector's own switching points and the cell's current. The overlap of PULSE and the delayed copy sets a NOR latch, and CLR dominates the latch.

The error register delays the falling edge of each LOW by copies of the XNOR, the output inverter, the overlap gate and both latch gates, plus two inverters. It captures RD and (FLAGT or FLAGC or both delayed LOW high) in a kit flip-flop clocked on the falling edge of ECLK.

| Block | Ports |
|---|---|
| transition_detector | IN PULSE LOW VDDM VSS |
| pulse_detector | PULSE ARM CLR FLAG VDDM VSS |
| err_register | FLAGT FLAGC LOWT LOWC RD CLK ERR VDD VSS |

## Benches

- `benches/blocks/detector.sp` measures the healthy fall of one cell on 25 fF, then drives three detectors through 1 kOhm with linear ramps at that fall, at three times that fall and at a 20 ns full-swing fall. V_H and V_L are the input voltages at which the first stages cross mid-rail on the slow ramp. The input capacitance is the charge drawn over the slow ramp divided by VDD. Every output is loaded by a pulse detector and an error register.
- `benches/blocks/delay.sp` runs a pulse detector with ARM high after a 5 ns bias phase, beside one cell discharging 25 fF through a wordline with a 100 ps edge. D is PULSE at mid-rail to the delayed copy at mid-rail.
- `benches/blocks/monitor.sp` has three columns (healthy cell, degraded cell with `scale` = 3.35, dead cell with its wordline held low), each with a cell on 25 fF bitlines, a PMOS precharge, two detectors, two pulse detectors and an error register whose ERR drives 20 fF and one sg13g2_buf_1. It runs a read with a 4.75 ns high phase and then an idle cycle. The energy is the VDDM charge of the healthy column's two monitors over the read cycle, including the precharge, halved.
- `benches/blocks/trip_ratio.tcl` combines the three into the table below.

The benches need a configuration of kind models whose library lists bitcell, transition_detector, pulse_detector and err_register, and whose `[spice]` include lists `benches/blocks/degraded_cell.spice`. The table was made from the schematic with:

    signoff sim CONFIG detector delay --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2
    signoff sim CONFIG monitor --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2
    tclsh benches/blocks/trip_ratio.tcl build/signoff/NAME.sim.detector+delay/spec build/signoff/NAME.sim.monitor/spec

On one thread a detector run takes about 32 s, a delay run about 4 s and a monitor run about 42 s at each corner.

## Results

Schematic, every figure from the runs above. The trip ratio is (D - s)/(k T_h) with k and s from the detector bench and D and T_h from the delay bench at the same corner. The 3x lead is the capture at the falling edge of ECLK minus the set of FLAG on the degraded column.

| corner | V_H (V) | V_L (V) | k | s (ps) | W healthy (ps) | W 3x (ps) | D (ps) | T_h (ps) | D/T_h | trip ratio | 3x lead (ps) | C_in (fF) | energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.645 | 0.419 | 0.376 | 80 | 219 | 492 | 423 | 369 | 1.15 | 2.47 | 2155 | 3.59 | 79 |
| ss_cold | 0.505 | 0.364 | 0.262 | 162 | 270 | 539 | 625 | 412 | 1.52 | 4.29 | no flag | 3.30 | 48 |
| ff_hot | 0.759 | 0.433 | 0.494 | 48 | 246 | 643 | 359 | 400 | 0.90 | 1.57 | 2509 | 3.88 | 165 |
| sf_hot | 0.633 | 0.402 | 0.427 | 90 | 343 | 838 | 571 | 590 | 0.97 | 1.90 | 1409 | 3.54 | 63 |
| fs_cold | 0.667 | 0.438 | 0.348 | 63 | 150 | 323 | 325 | 248 | 1.31 | 3.03 | 2671 | 3.67 | 102 |

In the monitor bench at every corner the healthy read left ERR low, the dead cell set ERR, FLAG was clear at the end of the next low phase and the idle cycle loaded ERR low. The degraded read set ERR at every corner except ss_cold, where FLAG never set and ERR stayed low.

## Tracking

The trip ratio does not track yet. It is 2.47 at tt against a target of 2.0, and it spans 1.57 (ff_hot) to 4.29 (ss_cold) against the budget of 1.7 to 2.4, so ss_cold, fs_cold and ff_hot miss the budget and ss_cold and fs_cold also miss the specification's row of 1.5 to 2.7. The replica's discharge follows the cell, but D is dominated by the lag of the low-point first stage and by the armed-pulse gates, which are logic delays and grow much faster toward cold than the healthy fall does.

A trip sweep on degraded cells outside these benches agreed with the formula. At tt the flag first set between 2.3 and 2.6 times the healthy fall, and at ss_cold it did not set up to 3.9 times.

The energy budget of 120 fJ per bitline applies at tt and is met there. The higher figure at ff_hot comes from the leakage and crowbar current of the bias stage and the replica's low-point stage.
