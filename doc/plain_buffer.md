# Plain buffer beside the replica delay element

## Design

The specification names a buffer delay element. The pulse detector uses a pair of replica bitlines instead (see the note Monitor block benches), so we keep a plain buffer chain on the same block bench to show what the replica buys.

The chain in `benches/blocks/plain_buffer.sp` has seven inverters at L = 0.23 um (NMOS 0.15 um, PMOS 0.3 um wide) and a minimum-length output inverter, and it drives one input of an sg13g2_and2_1 as the overlap gate would. The pulse comes through 1 kOhm with a 100 ps edge, as in the delay bench. D is the delay from the pulse's rising edge to the chain's rising output at half supply, because the AND gate overlaps only when the pulse is longer than that delay.

The channel length was chosen at tt for a trip ratio of 2.0 by the formula (D - s)/(k T_h), with the detector's k = 0.376 and s = 79 ps at tt. That asks for D of about 358 ps, and 0.23 um gives 355 ps. A sweep at tt (`signoff sim benches/blocks/blocks.toml plain_buffer --corner tt --at lbuf=0.18u,0.22u,0.26u`, schematic) gave 277 ps at 0.18 um, 339 ps at 0.22 um and 406 ps at 0.26 um.

The bench also discharges 25 fF through one healthy cell, as the delay bench does, so T_h is the same 80% to 30% fall in both.

## Results

Schematic, both elements from one run:

    signoff sim benches/blocks/blocks.toml delay plain_buffer --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 1

(`make plain-buffer` runs the same with two jobs.) The trip ratio by formula uses k and s from the detector bench at each corner, as listed in the note Monitor block benches, and was not simulated with the plain buffer in the monitor.

| Corner | T_h (ps) | Replica D (ps) | Replica D/T_h | Buffer D (ps) | Buffer D/T_h | Replica trip ratio, formula | Buffer trip ratio, formula |
|---|---|---|---|---|---|---|---|
| tt | 370.8 | 344.1 | 0.928 | 355.0 | 0.957 | 1.90 | 1.98 |
| ss_cold | 384.9 | 404.7 | 1.051 | 497.8 | 1.293 | 2.49 | 3.41 |
| ff_hot | 419.7 | 443.0 | 1.056 | 288.4 | 0.687 | 1.91 | 1.16 |
| sf_hot | 601.1 | 533.1 | 0.887 | 455.1 | 0.757 | 1.73 | 1.43 |
| fs_cold | 245.0 | 235.4 | 0.961 | 276.9 | 1.130 | 2.02 | 2.51 |

- The replica's D/T_h stays between 0.89 and 1.06 over the five corners, while the buffer's runs from 0.69 to 1.29, a spread about 3.5 times as wide.
- The buffer follows gate speed, not the cell's read current. It is slowest against the fall at ss_cold, and fastest at ff_hot, where the hot cell discharges slowly while the gates stay fast.
- By the formula, the buffer would leave the specification's window of 1.5 to 2.7 at ss_cold, ff_hot and sf_hot. The replica stays inside it at all five corners.

We keep the replica element. The buffer bench stays as the reference that the design review asks for.

## Cost

The ten runs took 84 CPU seconds on one core. The delay bench takes 15 to 44 s a corner and the buffer bench 1 to 14 s.
