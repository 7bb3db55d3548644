# GOURD datasheet

GOURD is a 16 x 16 single-port SRAM macro for IHP SG13G2 (sg13_lv devices). Every column carries two bitline slow-transition monitors, one on BL and one on BLB. A read whose bitline falls about twice as slowly as a healthy one raises that column's ERR in the same cycle. One row holds one 16-bit word, so there is no column multiplexer and the address has 4 bits.

Every figure below names its run and says whether it comes from the schematic or an extracted layout. The specification's rows are met on the schematic with estimated wire loads. The column is drawn and extracted, but its drawn bitlines and monitor wire exceed their budgets, so the extraction is recorded beside the schematic and not yet signed off (Area and layout, Limitations).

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

The high phase must be at least 4.75 ns at any duty cycle, because the monitor's capture of a 3x slow read is budgeted inside it. During a long high phase the bitline that a read leaves high is held by the selected cell at about 0.8 VDD while the other cells of the column leak from it, which stays above the monitor's high switching point. A 100 ns high phase was simulated at ff_hot with no false flag (`slowclock` in CI, schematic), and healthy and dead-cell reads with a 100 ns high phase gave the right ERR at ff 1.32 V 105 C and ff 1.32 V -40 C (`make err-long-high`, commit 0b092fa, schematic, note Error register cases), so 100 ns is the longest high phase stated. With a dead cell nothing holds either bitline. On the earlier error register a 100 us high phase at ff 1.32 V -40 C lost the report, because gate leakage took both bitlines and the monitors' resting replicas past their switching points (note Dead cell unreported in a 100 us high phase); high phases of microseconds have not been run on the present register.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock, the rising edge starts the access |
| EN | input | access enable, latched at the rising edge |
| WE | input | 1 writes D, 0 reads into Q |
| A[3:0] | input | row address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| ERR[15:0] | output | per-column slow-transition flag, valid after the capture that follows the falling edge of a read |
| VDD, VSS | supply | array, periphery and logic |
| VDDM | supply | monitors and error registers only, tied to VDD in use |

EN, WE, A and D must be stable from 0.2 ns before to 0.25 ns after the 50% point of the rising edge of CLK. The largest figures over the five corners were 100 ps of setup (EN, WE and A) and 200 ps of hold (D at ss_cold), from `make setup-hold` on the schematic at 50 ps resolution (note Input setup and hold). Every bench changes its inputs 0.25 ns after the rising edge through 200 Ohm with 100 ps edges.

## Operation

The input latches for EN, WE, A and D are transparent while the internal latch clock LCLK is low. LCLK rises just after CLK rises and falls only after CLK has fallen and a replica wordline shows every row below 0.1 VDD, so a new address never pulses a wordline against a discharged bitline.

In the high phase the addressed wordline stays high, so a read discharges one bitline rail to rail. SAE fires from a delay through a copy of the cell's read stack and is gated by RD, so Q changes only in reads and holds through writes and idle cycles. A write drives one bitline low for the whole high phase.

Each monitor is a transition detector, whose pulse is as wide as its bitline's fall from the high to the low switching point, and a pulse detector, which compares that pulse with a delay made by replica bitlines discharged through copies of the cell's read stack. The pulse detector sets FLAG when the fall was slower than the trip point, and raises DONE once its comparison is decided and its bitline has passed the low switching point. The falling edge of CLK drops the wordline, and once the replica wordline shows every row low the column's error register captures

    ERR = RD and (FLAG_T or FLAG_C or not (DONE_T xor DONE_C))

so ERR is 1 for a read slower than the trip point, and for a read in which neither bitline has finished its fall (a dead or very slow cell) or both have. No delay in this condition is matched to the pulse detector. Write and idle cycles load ERR with 0. The low phase precharges the bitlines and clears the monitors.

## Power-up and the monitor supply

With VDD and VDDM ramped together while CLK is high, ERR is valid from the first read. The start-up bench (`benches/startup.tcl`, supplies ramped over 10 ns with CLK held high 2 ns more, no initial conditions) counts 2 cycles until ERR is right at the five corners (the whole `.ci/run` on commit de0de63, schematic) and at the seven crossings (commit cf9b8f1, schematic, note Corner crossings): a cell falling 3.20 to 3.68 times as slowly as a healthy one, written in cycle 1, is flagged in its first read in cycle 2, and the healthy read after it is not.

VDDM feeds every monitor circuit, the error register and the ARM, CLR and ECLK drivers. It must be tied to VDD in use. The following is known of it and not guarded by the design:

- If VDDM comes up while CLK runs, the read in progress may return ERR = 1, so ERR is not valid in the first cycle after VDDM is up.
- While VDDM is off, reads stay correct and ERR reads 0 in every cycle, so ERR then gives no sign that the monitors are off.
- With VDDM 0.24 V below VDD (1.08 V against 1.32 V) at ss -40 C a healthy read raised ERR on the slice's bitline; with VDDM up to 0.24 V above VDD every read was right (`make err-supplies`, commit 0b092fa, schematic, note Error register cases).

## Timing

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold | Run |
|---|---|---|---|---|---|---|
| Read access, CLK to Q, ns | 1.36 | 1.99 | 1.07 | 1.73 | 1.08 | checkerboard |
| Healthy 80% to 30% fall, ns | 0.378 | 0.366 | 0.429 | 0.603 | 0.252 | checkerboard |

From the whole `.ci/run` on commit de0de63, schematic. The capture of ERR follows CLK's falling edge by 0.71 ns (ff -40 C) to 1.59 ns (ss 105 C) over the five corners and seven crossings (`make err-capture`, commit 0b092fa, schematic), and ERR is valid from then to the next read's capture.

## ERR behaviour

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold | Run |
|---|---|---|---|---|---|---|
| Trip ratio, worse of BL and BLB | 1.79 | 2.07 | 1.79 | 1.80 | 1.78 | trip |
| 3x reads flagged, % | 100 | 100 | 100 | 100 | 100 | detect |
| FLAG set before the capture, 3x read, ns | 2.54 | 1.92 | 2.56 | 1.53 | 3.23 | detect |
| DONE before the capture, 3x read, ns | 2.30 | 1.73 | 2.31 | 1.17 | 3.05 | detect |

From the whole `.ci/run` on commit de0de63, schematic. The trip ratio is the fall, over the healthy fall, at which the read is first flagged, and ERR comes from FLAG at the trip point at every corner. At the seven crossings the trip ratio is 1.76 to 1.90, every 3x read is flagged, and FLAG and DONE lead the capture by at least 0.80 and 0.42 ns (commit cf9b8f1, schematic, note Corner crossings). The trip ratio is untrimmed.

Under 30 fixed-seed mismatch samples the block trip search gives (`make trip-mismatch`, commit fe64a2c with the present cells, schematic, note Trip ratio under mismatch):

| Corner | Samples | Mean | Sigma | Lowest | Highest | Outside 1.5 to 2.7 |
|---|---|---|---|---|---|---|
| tt | 30 | 1.964 | 0.267 | 1.358 | 2.364 | 3, all below 1.5 |
| ss_cold | 30 | 2.238 (29 samples) | 0.338 (29 samples) | 1.606 | 2.924 | 5: 4 above 2.7 and one flagged already at its search's lowest trial, a ratio below about 1.36 |

So under mismatch a monitor can flag a read less than 1.5 times slow at tt and ss_cold, and leave a cell near 3x unflagged at ss_cold. In 60 mismatch samples of the slice at ss_cold and sf_hot with cells up to 3.57 times the healthy fall, no read returned wrong data, and two reads at ss_cold went unflagged, the slower at 2.90 times the healthy fall (`make silent-mismatch`, commit 0b092fa, schematic, note Silent reads under mismatch).

A plain buffer chain sized for a trip ratio of 2 at tt tracks the healthy fall much worse than the replica element: its delay over the healthy fall runs from 0.69 to 1.29 over the five corners against 0.89 to 1.06 for the replica (note Plain buffer beside the replica delay element, block benches).

ERR is valid only with a high phase of at least 4.75 ns. At 200 MHz (a 2.5 ns high phase) the access figure covers Q; the 200 MHz checkerboard at tt raised no false flag (the whole `.ci/run` on commit de0de63, schematic), but a slow read's comparison is not budgeted inside 2.5 ns.

## Power

The monitor power is the column's VDDM energy over a read cycle plus one sixteenth of the energy of the ARM, CLR and ECLK drivers, over the column's two bitlines at 100 MHz. At tt it is 11.64 uW per bitline (`monpower` in the whole `.ci/run` on commit de0de63, schematic), against the specification's 15 uW and the architecture's energy budget of 10 uW, which leaves room for 55 fF of toggling wire a column. By a metered copy of the deck the falling bitline's transition detector takes 34.3 fJ and its pulse detector 139.4 fJ, the idle bitline 15.3, the error register 17.7 and the drivers' share 26.0 of 232.7 fJ a column read (note Monitor power). On the present drawing's extraction, whose monitor wire is about 22 times the budget, it is 17.97 uW per bitline at tt (`make extracted-monpower`, commit 0b092fa, extracted layout).

The bitline's own switching power is C V^2 f per column and read: with the 26 fF per bitline measured from the precharge charge in `benches/blocks/column_periphery.sp` at tt, one bitline swinging rail to rail at 1.2 V and 100 MHz takes about 3.7 uW per column.

Hold leakage is 15.1 nA per bit at ff_hot (`leakage` in the whole `.ci/run` on commit de0de63, schematic), against the 2 nA stretch row.

## Area and layout

The drawn column is 20.0 by 149.14 um on its pitch, and `column.area_um2` gives 3,031.9 um2 with the buses' overhang past its edges (`signoff run signoff/column.toml` on commit d47979d, extracted layout). Its strobes and word lines cross it on full-width tracks, so columns abut at a 20.0 um pitch, and the macro's 16 columns take about 0.048 mm2 before the control and the row decoder, which are not drawn. The column passes the kit's DRC deck and matches its schematic with 532 devices and 34 ports (note Drawn column).

![Drawn column](plots/column_layout.png)

The column is assembled from the hand-drawn array, periphery, monitors and error register. Its bitlines carry 23.7 to 24.7 fF over the five corners against the 25 fF limit and the 23 fF that the replicas were sized for, and its monitors' toggling nets 450.5 fF a column against the 55 fF budget. On its extraction with the monitor's wire scaled to the budget (commit 8210e17, note Slice on the extracted column) healthy reads are unflagged and 3x reads flagged by FLAG at tt and ss_cold, every read right, with trip ratios of 1.64 at tt and 1.49 at ss_cold (the replicas are not yet resized on the drawn bitline); with its full wire the monitor flags healthy reads. On the extraction of the earlier row-packed drawing, whose bitlines carried 34.0 to 36.0 fF and whose monitors carried 1,212 fF (commit 0b092fa, note Slice on the extracted column):

| Case | tt | ss_cold |
|---|---|---|
| Monitor wire scaled to the 55 fF budget, bitline wire at the slice's 6 fF: healthy reads flagged | 0 of 2 | 0 of 2 |
| The same: 3x reads flagged, FLAG before the capture | 2 of 2, 2.81 ns | 2 of 2, 2.34 ns |
| The same: trip ratio, BL / BLB | 1.79 / 1.62 | 1.79 / 1.62 |
| Monitor wire doubled: trip ratio, BL / BLB | 1.79 / 1.91 | 1.79 / 1.79 |
| Bitlines as drawn, monitor wire at the budget: healthy reads flagged | 1 of 2 | 2 of 2 |
| As drawn: FLAG or DONE before the capture in any read | none | none |
| As drawn: monitor power per bitline | 17.97 uW | not run |

## Limitations

- Every specification row is met on the schematic with estimated wire loads. On the extraction of the earlier row-packed drawing the monitor worked only with its wire scaled to the budget and the bitline's wire to the slice's estimate, and the read of 1's trip ratio then moves by up to 0.29 when the monitor's wire doubles, against the architecture's 0.15 (note Read of 1 trip ratio moves with the monitor's wire).
- Under mismatch the trip ratio leaves 1.5 to 2.7 in 3 of 30 samples at tt and 5 of 30 at ss_cold, after three recorded attempts to match it (note Matching attempts).
- The monitor power is 11.64 uW per bitline at tt on the schematic, within the specification's 15 uW but above the 10 uW energy budget after three recorded attempts (note Monitor power).
- Two rows selected together (a decoder fault) can read with ERR low at sf 105 C and sf 1.32 V 105 C, and a healthy read is flagged if the precharge starts 300 ps earlier than the control block makes it at the fast corners (note Error register cases).
- A cell within a few picoseconds of its monitor's trip point is flagged in some reads and not in others; both outcomes lie inside 1.5 to 2.7 (note Cell at the first flagged scale unflagged in one of four reads).
