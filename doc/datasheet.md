# GOURD datasheet

GOURD is a 16 x 16 single-port SRAM macro for IHP SG13G2 (sg13_lv devices). Every column carries two bitline slow-transition monitors, one on BL and one on BLB. A read whose bitline falls about twice as slowly as a healthy one raises that column's ERR in the same cycle. One row holds one 16-bit word, so there is no column multiplexer and the address has 4 bits.

Every figure below comes from the schematic with estimated wire loads, not from an extracted layout, and names the run that made it. The column is not drawn yet.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD, VDDM | 1.08 | 1.20 | 1.32 | V |
| Junction temperature | -40 | 27 | 105 | C |
| Clock frequency | | 100 | | MHz |
| CLK high phase | 4.75 | | | ns |
| CLK low phase | 4.75 | | | ns |
| CLK high phase, longest simulated | | | 100 | ns |

The high phase must be at least 4.75 ns at any duty cycle, because the monitor's capture of a 3x slow read is budgeted inside it. During a long high phase the bitline that a read leaves high is held by the selected cell at about 0.8 VDD while the other cells of the column leak from it, which stays above the monitor's high switching point. This was simulated with a 100 ns high phase at ff_hot (`benches/slowclock.sp`), which is therefore the longest high phase stated.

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

Input setup and hold limits are not characterized yet. Every bench changes EN, WE, A and D 0.3 ns after the rising edge through 200 Ohm with 100 ps edges.

## Operation

The input latches for EN, WE, A and D are transparent while the internal latch clock LCLK is low. LCLK rises just after CLK rises and falls only after CLK has fallen and a replica wordline shows every row below 0.1 VDD, so a new address never pulses a wordline against a discharged bitline.

In the high phase the addressed wordline stays high, so a read discharges one bitline rail to rail. SAE fires from a delay through a copy of the cell's read stack and is gated by RD, so Q changes only in reads and holds through writes and idle cycles. A write drives one bitline low for the whole high phase.

The falling edge drops the wordline and captures ERR. ERR is 1 when the read's bitline fell slower than the trip point, or when neither bitline passed its low switching point (a dead or very slow cell). Write and idle cycles load ERR with 0. After power-up ERR is valid once one whole low phase has passed. The low phase precharges the bitlines and holds the monitor latches clear.

## Results

See the results table in the README, which is the one place the figures are kept, with the run behind each.

## Area and bitline power

The column is not drawn, so no area is reported. The bitline's own switching power is C V^2 f per column and read: with the 26 fF per bitline measured from the precharge charge in `benches/blocks/column_periphery.sp` at tt, one bitline swinging rail to rail at 1.2 V and 100 MHz takes about 3.7 uW per column.

## Limitations

- Every row is met on the schematic only. The specification holds the access, false-flag, detection and loading rows on the extracted column, which is not drawn yet.
- The crossings of process, supply and temperature outside the five corners have not been run.
- Input setup and hold limits are not stated yet.
