# Hand-drawn monitor

The monitor of one bitline (a transition detector feeding a pulse detector, as xdetect_t and xpulse_t on MBL in the column) is drawn by hand in `layout/hand_monitor.py`. `transition_detector()` and `pulse_detector()` each draw their cell with fixed coordinates and explicit wires, and `monitor()` stacks the pulse detector on the transition detector in a top cell `monitor`. The script writes `build/gds/monitor.gds`:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/hand_monitor.py -rd output=build/gds/monitor.gds

The monitor is 10.0 um wide and 69.8 um tall (698 um2), including the 0.6 um MBL stub below the first row. Its mirror image about its right edge serves the other bitline, so the two monitors of a column fill a 20 um pitch. The mirrored pair was checked in the kit's KLayout deck with no violation. Every device keeps its size from `cells/`.

## Rows

Every row is drawn upright on the same frame, so a copy drawn at the same columns as its original also has the same orientation. A row has a Metal1 VSS rail with a substrate tap strip at its base, NMOS centred 0.8 um above it, PMOS centred at 3.9 um, and a Metal1 VDDM rail with a well tap strip at 5.0 um. Rows are 5.8 um apart, because each row keeps both of its taps. Gates and contacts alternate on a 0.4 um column pitch. Each series stack is one diffusion strip, and its inner nodes carry no contact except where the schematic joins them to another device. Nets within a row run on Metal2 tracks 0.41 um apart, and nets between rows on Metal3 risers. VSS comes in on Metal3 at the left edge and VDDM at the right edge, each down to every rail.

From the bottom (the edge that faces the array):

| Row | Cell | Contents |
|---|---|---|
| 0 | transition detector | both paths, the high path to the left of the input and the low path to the right |
| 1 | transition detector | XNOR, output inverter, last two stages of the low path |
| 2 | pulse detector | start (pa, run), falling edge (pb, qa), DONE gate |
| 3 | pulse detector | fall inverter, first three skew stages, clear buffer |
| 4 | pulse detector | runk gate, second replica and its transmission gate, last skew stage |
| 5 | pulse detector | second replica's low-point load with its reset devices |
| 6 | pulse detector | second replica's high-point copy |
| 7 | pulse detector | its XNOR and output copy, completion inverter, overlap gate |
| 8 | pulse detector | set-clear latch, first replica and its transmission gate |
| 9 | pulse detector | first replica's high-point load |
| 10 | pulse detector | first replica's low-point copy and its reset devices |
| 11 | pulse detector | its copy of the detector's last stages and the DONE gate's load |

MBL enters row 0 from the bottom edge as a 2 um Metal3 stub between the two first stages. The MIM capacitors lie on Metal5 and TopMetal1 over row 4 (second replica) and row 8 (first replica), each with its top plate brought down a via stack to its transmission gate's node and its plate tied to the VSS rail of the next row.

| Port | Layer | Where |
|---|---|---|
| MBL | Metal3 | bottom edge, x = 5.7 um |
| ARM, CLR | Metal2 | left edge, rows 2 and 3, so the strobes of abutting monitors join |
| FLAG | Metal2 | row 8 |
| DONE | Metal2 | row 2 |
| VSS | Metal3 | left edge, full height |
| VDDM | Metal3 | right edge, full height |

## Matched pairs

- Each threshold-setting stage sits beside the gate it drives: h1 beside h2, l1 beside l2, and in the copies e1 between e2 and its load e2x, d1 between d2 and d2x.
- The second replica's high-point copy (row 6) is drawn at the columns of the detector's high path (row 0), with the same Metal2 tracks for e2 and e3 as for h2 and h3. Its XNOR and output (row 7) are drawn at the columns of the detector's row 1, and e3 and e4 come up on the same risers and tracks as h3 and h4. The copy's first stage differs: its two halves share their inner nodes, so the NMOS stacks are drawn as two mirrored strips with contacts on those nodes, joined on Metal2, and the two PMOS sit either side of e1.
- The first replica's copy of the detector's last stages (row 11) is the detector's row 1 at the same columns, with the held gates of its transmission gates tied to the rails where h3 and h4 come in.
- The first replica's high-point load (row 9) is drawn at exactly the columns and tracks of the second replica's copy of the first stage (row 6), and the second replica's low-point load (row 5) as the first replica's low-point first stage (row 10), so both replicas carry the same gates drawn alike.
- The two replicas (rows 4 and 8) are mirror images of each other, with the same 0.47 um between the long access gate and the switch gate.

The copies are not beside their originals. The detector's row 1 and the pulse detector's start row lie between the detector's paths and the nearest copy, which is six rows above them (row 6), and the low-point copy is ten rows above (row 10). The row order follows the pulse detector's signal flow (start, skew, second replica and its copies, overlap and latch, first replica and its copies), which keeps each replica node within three rows. Moving a copy next to the detector would stretch its replica node across the pulse detector instead. The low-point copy is also not drawn as the detector's low path, because its shared inner nodes and their reset devices need contacts that the detector's stack does not have.

## Checks

DRC, LVS and extraction ran through a scratch signoff configuration, `build/monitor.toml`, of kind analog, that lists `monitor` as the library cell with layout `build/gds/monitor.gds` and schematic `netlists/monitor.spice`, and the two leaf cells with their schematics from `cells/` and no layout:

    signoff run build/monitor.toml --only drc,lvs,pex
    signoff extract build/monitor.toml monitor

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation (density and antenna rules not run) |
| LVS, Magic and netgen against `netlists/monitor.spice` | circuits match uniquely, 164 devices (155 after parallel devices are merged), 83 nets, 7 ports |
| Extraction | `build/extracted/monitor.spice`, 506 capacitors |

## Wire

The table gives the total capacitance of every net of the monitor, coupling included, from the extracted layout of commit fb92bfe (`signoff extract build/monitor.toml monitor`, summed with `gourd::wire::totals`). A coupling capacitor counts in full for each of its two nets. The budgets are those of the monitor architecture: 0.5 fF on the output of each threshold-setting stage, 2 fF on PULSE, LOW and DONE, 1.2 fF on any other monitor node, and 8 fF for CLR, ARM and ECLK over a column. MBL is held to the bitline's own budget, and VSS and VDDM are not counted.

| Net | Total (fF) | Budget (fF) | |
|---|---|---|---|
| xpulse_clrb | 12.75 | 1.2 | over |
| CLR | 10.43 | 8, with ARM and ECLK | |
| xpulse_repr | 8.51 | 1.2 | over |
| xpulse_run | 8.31 | 1.2 | over |
| xpulse_doneb | 7.23 | 1.2 | over |
| xpulse_dlyb | 6.27 | 1.2 | over |
| xpulse_repf | 6.01 | 1.2 | over |
| xpulse_e3 | 4.82 | 1.2 | over |
| xdetect_h3 | 4.24 | 1.2 | over |
| xdetect_h4 | 4.14 | 1.2 | over |
| xpulse_e4 | 4.12 | 1.2 | over |
| xpulse_d3 | 3.78 | 1.2 | over |
| xpulse_d1 | 3.74 | 0.5 | over |
| xpulse_d2 | 3.73 | 1.2 | over |
| pulse | 3.71 | 2.0 | over |
| xpulse_set | 3.69 | 1.2 | over |
| xpulse_runk | 3.44 | 1.2 | over |
| xpulse_passed | 3.23 | 1.2 | over |
| xpulse_qa | 3.22 | 1.2 | over |
| xpulse_skew3 | 2.76 | 1.2 | over |
| low | 2.74 | 2.0 | over |
| xpulse_d4 | 2.70 | 1.2 | over |
| xdetect_l3 | 2.61 | 1.2 | over |
| FLAG | 2.52 | 1.2 | over |
| xpulse_e1 | 2.50 | 0.5 | over |
| xpulse_ex | 2.43 | 1.2 | over |
| xpulse_dx | 2.42 | 1.2 | over |
| xpulse_flagb | 2.35 | 1.2 | over |
| xdetect_xn | 2.27 | 1.2 | over |
| MBL | 2.26 | bitline | |
| xpulse_d1s1 | 2.32 | 1.2 | over |
| xpulse_skew2 | 2.29 | 1.2 | over |
| xpulse_sider | 2.19 | 1.2 | over |
| xpulse_sidef | 2.15 | 1.2 | over |
| xpulse_d1s2 | 2.10 | 1.2 | over |
| xpulse_pb | 2.05 | 1.2 | over |
| xdetect_l2 | 1.94 | 1.2 | over |
| xpulse_pa | 1.92 | 1.2 | over |
| xpulse_skew1 | 1.89 | 1.2 | over |
| xpulse_els2 | 1.85 | 1.2 | over |
| xdetect_h1 | 1.75 | 0.5 | over |
| xpulse_e2 | 1.74 | 1.2 | over |
| xpulse_fall | 1.73 | 1.2 | over |
| xdetect_h2 | 1.71 | 1.2 | over |
| xdetect_l1 | 1.68 | 0.5 | over |
| xpulse_els1 | 1.57 | 1.2 | over |
| xpulse_fallr | 1.39 | 1.2 | over |
| DONE | 1.32 | 2.0 | |
| ARM | 1.28 | 8, with CLR and ECLK | |
| xpulse_d2x | 1.27 | 1.2 | over |
| xpulse_dhs1 | 1.15 | 1.2 | |
| xpulse_e1s2 | 1.08 | 1.2 | |
| xpulse_dhs2 | 1.05 | 1.2 | |
| xpulse_e1s1 | 0.90 | 1.2 | |
| xpulse_dlx | 0.84 | 1.2 | |
| xpulse_el | 0.53 | 0.5 | over |
| xpulse_dh | 0.53 | 0.5 | over |
| xpulse_e2x | 0.53 | 1.2 | |

The other 23 nets (the stacks' inner nodes, the skew stages' held nodes, rmidr, rmidf, o1s, dns, f1s, f2s) carry 0.06 fF or less each.

Of the 80 nets counted, 48 are over their budget, and so are all six threshold-setting outputs (h1, l1, e1, d1, dh, el). ARM and CLR carry 11.7 fF in one monitor, so the column's two monitors alone exceed the 8 fF for CLR, ARM and ECLK. The monitor's nets add up to 173 fF, so a column's two monitors come to about 350 fF without the error register, against the 55 fF budget and the 1,212 fF of the present drawing (note Slice on the extracted column).

The wire comes from three sources:

- Row height. An inverter's drains are joined by a Metal1 strap across the 3.1 um between the tiers, and its gate poly runs the same length, each 0.4 um from its neighbours. That alone puts most stage outputs near 1.5 fF, and h1 and l1 at 1.7 fF.
- Long risers. The clear (clrb, CLR), run, doneb, dlyb and the replica nodes (repr, repf) run between rows up to seven rows apart, and carry 6 to 13 fF each. Their order is set by the rows that fit in 10 um, not by these nets.
- Coupling between neighbours. MBL couples 0.56 fF into h1, and the first replica couples 1.5 fF into d1 and the second 0.5 fF into e1 through the copies' poly bars.

## Monitor bench

The monitor block bench was not run. `benches/blocks/monitor.sp` instantiates `pulse_detector` with six nodes and `err_register` with its former port order, so ngspice stops on it with the present cells even on the schematic (`signoff sim benches/blocks/blocks.toml monitor --corner ss_cold`: "Too few parameters for subcircuit type pulse_detector"). It also measures FLAG only, not DONE.

## Not done

- No copy sits beside its original, and the low-point copy is not drawn as the detector's low path (section Matched pairs).
- Every wire budget is exceeded except on DONE and eight inner nodes.
- The monitor has not been simulated on its extraction.
