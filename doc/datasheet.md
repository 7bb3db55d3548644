# GOURD datasheet

GOURD is a 16 x 16 single-port SRAM macro for IHP SG13G2 (sg13_lv devices). Every column carries two bitline slow-transition monitors, one on BL and one on BLB. A read whose bitline falls about twice as slowly as a healthy one raises that column's ERR in the same cycle. One row holds one 16-bit word, so there is no column multiplexer and the address has 4 bits.

Every figure below comes from the schematic with estimated wire loads, not from an extracted layout, and names the run that made it. The column is not drawn yet.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD, VDDM | 1.08 | 1.20 | 1.32 | V |
| Junction temperature | -40 | 27 | 105 | C |
| Clock frequency | | 100 | | MHz |
| CLK high phase, ERR valid | 4.75 | | | ns |
| CLK low phase | 4.75 | | | ns |
| CLK high phase, longest simulated | | | 100 | ns |
| Input setup to CLK rising | 0.2 | | | ns |
| Input hold after CLK rising | 0.25 | | | ns |

The high phase must be at least 4.75 ns at any duty cycle, because the monitor's capture of a 3x slow read is budgeted inside it. During a long high phase the bitline that a read leaves high is held by the selected cell at about 0.8 VDD while the other cells of the column leak from it, which stays above the monitor's high switching point. This was simulated with a 100 ns high phase at ff_hot (`benches/slowclock.sp`), which is therefore the longest high phase stated. With a dead cell nothing holds either bitline, and ERR = 1 was found with high phases of up to 60 us at ff_hot, fs_cold and ff 1.32 V -40 C, but not at 100 us at ff 1.32 V -40 C, where gate leakage takes both bitlines and the monitors' resting replicas past their switching points (note Dead cell unreported in a 100 us high phase).

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock, the rising edge starts the access |
| EN | input | access enable, latched at the rising edge |
| WE | input | 1 writes D, 0 reads into Q |
| A[3:0] | input | row address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| ERR[15:0] | output | per-column slow-transition flag, valid after the falling edge of a read |
| VDD, VSS | supply | array, periphery and logic |
| VDDM | supply | monitors only, tied to VDD in use |

EN, WE, A and D must be stable from 0.2 ns before to 0.25 ns after the 50% point of the rising edge of CLK. The largest figures over the five corners were 100 ps of setup (EN, WE and A) and 200 ps of hold (D at ss_cold), from `make setup-hold` on the schematic at 50 ps resolution (note Input setup and hold). Every bench changes its inputs 0.25 ns after the rising edge through 200 Ohm with 100 ps edges.

## Operation

The input latches for EN, WE, A and D are transparent while the internal latch clock LCLK is low. LCLK rises just after CLK rises and falls only after CLK has fallen and a replica wordline shows every row below 0.1 VDD, so a new address never pulses a wordline against a discharged bitline.

In the high phase the addressed wordline stays high, so a read discharges one bitline rail to rail. SAE fires from a delay through a copy of the cell's read stack and is gated by RD, so Q changes only in reads and holds through writes and idle cycles. A write drives one bitline low for the whole high phase.

The falling edge drops the wordline and captures ERR. ERR is 1 when the read's bitline fell slower than the trip point, or when neither bitline passed its low switching point (a dead or very slow cell). Write and idle cycles load ERR with 0. The low phase precharges the bitlines and holds the monitor latches clear.

## Power-up and the monitor supply

With VDD and VDDM ramped together while CLK is high, ERR comes up 0 and is valid from the first read. The start-up bench (`benches/startup.tcl`, supplies ramped over 10 ns with CLK held high 2 ns more, no initial conditions) found this at the five corners in the clean-clone CI run on commit 1aefdc1, schematic: a cell falling 3.15 to 3.68 times as slowly as a healthy one, written in cycle 1, was flagged in its first read in cycle 2, and the healthy read after it was not.

VDDM feeds every monitor circuit, the error register and the ARM, CLR and ECLK drivers. It must be tied to VDD in use. The following is known of it and not guarded by the design:

- If VDDM comes up while CLK runs, the read in progress may return ERR = 1, so ERR is not valid in the first cycle after VDDM is up.
- While VDDM is off, reads stay correct and ERR reads 0 in every cycle, so ERR then gives no sign that the monitors are off.

## Results

See the results table in the README, which is the one place the figures are kept, with the run behind each.

## Monitor

Each column has a transition detector and a pulse detector on each bitline and one error register. The pulse detector's delay element is a pair of replica bitlines discharged through narrow copies of the cell's read stack (0.19/1.5 and 0.21/0.13 um), which track the cell's read current over process, supply and temperature. The trip ratio is untrimmed.

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold | Run |
|---|---|---|---|---|---|---|
| Healthy 80% to 30% fall, ns | 0.369 | 0.357 | 0.407 | 0.586 | 0.246 | checkerboard |
| Trip ratio, worse of BL and BLB | 1.90 | 1.99 | 1.82 | 1.78 | 2.05 | trip |
| 3x reads flagged, % | 100 | 100 | 100 | 100 | 100 | detect |
| Flag set before the capture, 3x read, ns | 2.01 | 0.98 | 2.34 | 1.02 | 2.73 | detect |

All from the whole `.ci/run` on commit 43ab0f5, schematic, with the same figures as on commit a2790f4. Under 30 fixed-seed mismatch samples the block trip search on the present monitor gave a mean of 2.12 and a sigma of 0.26 at tt (1.56 to 2.53), and a mean of 2.30 and a sigma of 0.51 at ss_cold with 7 of 30 samples outside 1.5 to 2.7 (0.67 to 3.23), so at ss_cold a monitor can miss a 3x cell or flag healthy reads under mismatch (`make trip-mismatch JOBS=7` on commit 7eab494, schematic, note Trip ratio under mismatch). The replicas' copies of the detector's first stages, whose mismatch moves the ratio most, could not be sized for matching within the monitor power in three recorded attempts (note Matched replica copies broke the monitor power).

A plain buffer chain sized for a trip ratio of 2 at tt tracks the healthy fall much worse than the replica element: its delay over the healthy fall runs from 0.69 to 1.29 over the five corners against 0.89 to 1.06 for the replica (note Plain buffer beside the replica delay element, block benches).

ERR is valid only with a high phase of at least 4.75 ns. At 200 MHz (a 2.5 ns high phase) the error register's dead-cell path has not finished by the capture, and ERR rises in healthy reads too, so the stretch access figure at 200 MHz covers Q alone.

## Power

The monitor power is the column's VDDM energy over a read cycle plus one sixteenth of the energy of the ARM, CLR and ECLK drivers, over the column's two bitlines at 100 MHz. At tt it is 14.94 uW per bitline, 29.9 uW per column (268 fJ on the column's VDDM and 31 fJ as its share of 490 fJ in the drivers), against the specification's 15 uW (`signoff sim signoff/gourd.toml monpower --corner tt` on commit e5f0efa, schematic). On commit fc9da8e, before the slice gained the drawn row-15 cell, the column's own energy split into 125 fJ for the pulse detector of the falling bitline, 90 for the error register, 33 for both transition detectors and 21 for the idle pulse detector (note Monitor power), and the other corners gave 11.4 (ss_cold), 23.5 (ff_hot), 12.8 (sf_hot) and 18.0 uW (fs_cold); the specification holds the row at tt only.

The bitline's own switching power is C V^2 f per column and read: with the 26 fF per bitline measured from the precharge charge in `benches/blocks/column_periphery.sp` at tt, one bitline swinging rail to rail at 1.2 V and 100 MHz takes about 3.7 uW per column.

Hold leakage is 15.1 nA per bit at ff_hot (leakage), against the 2 nA stretch row.

## Area

The drawn column is 18.0 by 356.2 um, 6,411 um2 (`column.area_um2`, `signoff run signoff/column.toml` on commit 8b11c0d, extracted layout). Its strobes and word lines cross it on full-width tracks, so columns abut at an 18.0 um pitch; the macro's 16 columns then take about 0.10 mm2 before the control and the row decoder, which are not drawn. The column passes the kit's DRC deck and matches its schematic (note Drawn column).

![Drawn column](plots/column_layout.png)

The drawn bitlines carry 33 to 36 fF over the five corners against the 23 fF that the monitor was sized for, and the monitor's switching nets carry tens of fF of wire. A trial of the slice on the extraction at tt flagged healthy reads and drew 43.0 uW per bitline of monitor power, so no figure of this datasheet is taken on the extraction yet (note Drawn column heavier than its schematic).

## Limitations

- Every row is met on the schematic only. The specification holds the access, false-flag, detection and loading rows on the extracted column, which is drawn but carries about 1.5 times the bitline capacitance that the monitor was sized for and tens of fF on the monitor's own nets, so it is not simulated in the slice yet.
- At the seven crossings of process, supply and temperature outside the five corners (schematic, commit 43ab0f5) every bit reads right with no false flag and the trip ratio is 1.76 to 1.98, but at ss 1.08 V 105 C a 3x read is flagged only through the error register's dead-cell term, because the pulse detector's flag sets just after the capture (note Corner crossings).
- The monitor power meets its limit at tt by 0.4 %. The trip ratio's spread under mismatch takes 7 of 30 samples outside 1.5 to 2.7 at ss_cold, one of them below 1.
