# Corner crossings

The five corners pair slow with cold and fast with hot, so each block's shortest bench also runs once at the crossings of process, supply and temperature that the specification's ranges allow. Every figure below is from the schematic, made by commands of the form

    signoff sim benches/blocks/blocks.toml BENCH --corner ss_cold --at temp=105

with the corner and override of each column: ss 1.08 V 105 C (`--corner ss_cold --at temp=105`), ff 1.32 V -40 C (`--corner ff_hot --at temp=-40`), fs 1.08 V -40 C (`--corner fs_cold --at vdd=1.08`) and sf 1.32 V 105 C (`--corner sf_hot --at vdd=1.32`).

## Column periphery (`column`)

SAE fires at a fixed time after the wordline in this bench, chosen from supply and temperature, so the differential is the bench's own and not the control block's.

| Figure | ss 1.08 V 105 C | ff 1.32 V -40 C | fs 1.08 V -40 C | sf 1.32 V 105 C |
|---|---|---|---|---|
| Reads correct (of 3) | 3 | 3 | 3 | 3 |
| Writes correct (of 2) | 2 | 2 | 2 | 2 |
| Q holds through writes and idle | yes | yes | yes | yes |
| Healthy fall T_h, ps | 600 | 222 | 301 | 447 |
| Differential at SAE, mV | 187 | 220 | 317 | 153 |
| SAE to Q, rise / fall, ps | 494 / 447 | 218 / 203 | 362 / 308 | 288 / 277 |
| Kickback, mV | 19 | 28 | 17 | 28 |
| Write fall over T_h | 0.18 | 0.18 | 0.26 | 0.15 |
| Precharge to 0.98 VDD after the falling edge, ps | 1280 | 775 | 1098 | 882 |
| Bitline capacitance, fF | 29.8 | 30.0 | 29.9 | 30.0 |

## Control and row decoder (`control_decoder`)

| Figure | ss 1.08 V 105 C | ff 1.32 V -40 C | fs 1.08 V -40 C | sf 1.32 V 105 C |
|---|---|---|---|---|
| CLK to any selected row at 50%, ns | 0.804 | 0.368 | 0.664 | 0.456 |
| Peak of unselected rows, mV | 0.51 | 0.70 | 0.55 | 0.61 |
| Highest row when LCLK falls, mV | 0.24 | 0.50 | 0.22 | 0.47 |
| Row below 0.1 VDD to PCHB falling, ps | 276 | 124 | 235 | 156 |
| CLK fall to PCHB at 50%, ns | 0.826 | 0.395 | 0.692 | 0.489 |
| PCHB ahead of the row rising, ps | 362 | 167 | 304 | 203 |
| CLR ahead of the row rising, ps | 194 | 88 | 180 | 91 |
| CLK to SAE, ns | 1.367 | 0.607 | 1.055 | 0.805 |
| Differential at SAE, mV | 393 | 485 | 528 | 379 |
| CLR after ECLK falls, ns | 0.869 | 0.379 | 0.726 | 0.478 |
| Strobes in a wrong cycle | 0 | 0 | 0 | 0 |

Both blocks work at every crossing. The thinnest margins are CLR's lead over the rising row at ff 1.32 V -40 C (88 ps) and the precharge at ss 1.08 V 105 C, which reaches 0.98 VDD 1.28 ns after the falling edge against the 1.5 ns budget. The column bench's bitlines come to about 30 fF with the enlarged cell, the top of the 20 to 30 fF budget.

The monitor blocks and the macro's own rows have not been run at the crossings yet.

## Crossing corners

The figures above use `--at` overrides of the five corners. The block configuration `benches/blocks/blocks.toml` now holds the crossings as corners of their own, with the specification's fast and hot corner at low supply and the passives against the transistors added:

| Corner | Process | VDD (V) | Temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| ff_low_hot | ff | 1.08 | 105 | typical |
| ss_cold_bcs | ss | 1.08 | -40 | bcs |
| ff_hot_wcs | ff | 1.32 | 105 | wcs |
| ss_hot | ss | 1.08 | 105 | wcs |
| ff_cold | ff | 1.32 | -40 | bcs |
| fs_low | fs | 1.08 | -40 | typical |
| sf_high | sf | 1.32 | 105 | typical |

The same configuration lists the macro's checkerboard, trip and detect, so one command runs them there, for example `signoff sim benches/blocks/blocks.toml trip --corner ff_low_hot,ss_cold_bcs,ff_hot_wcs`. ## Checkerboard at the crossing corners

Schematic, commit 4fb34e1, run as `signoff sim benches/blocks/blocks.toml checkerboard --corner ff_low_hot,ss_cold_bcs,ff_hot_wcs,ss_hot,ff_cold,fs_low,sf_high -j 2`:

| Figure | ff_low_hot | ss_cold_bcs | ff_hot_wcs | ss_hot | ff_cold | fs_low | sf_high |
|---|---|---|---|---|---|---|---|
| Bits correct, % | 100 | 100 | 100 | 100 | 100 | 100 | 100 |
| ERR cycles | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Access, CLK to Q, ns | 1.44 | 1.98 | 1.07 | 2.15 | 0.90 | 1.63 | 1.22 |
| Healthy 80% to 30% fall, ns | 0.496 | 0.348 | 0.399 | 0.609 | 0.233 | 0.295 | 0.444 |

The checkerboard holds at every crossing. The slowest access, 2.15 ns at ss 1.08 V 105 C, leaves 1.85 ns to the 4.0 ns row. The healthy fall there, 0.609 ns, is just over the 0.6 ns budget of the architecture, which only moves the 3x deadline.

## Trip and detect at the specification's crossings

Schematic, commit 4fb34e1, run as `signoff sim benches/blocks/blocks.toml detect trip --corner ff_low_hot,ss_cold_bcs,ff_hot_wcs -j 3`:

| Figure | ff_low_hot | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|
| Trip ratio, worse of BL and BLB | 1.97 | 1.92 | 2.03 |
| Healthy fall, ns | 0.495 | 0.347 | 0.399 |
| 3x reads flagged, % | no figure | 100 | 100 |
| Flag set before the capture, 3x read, ns | no figure | 0.92 | 2.34 |

The trip ratio stays inside the 1.7 to 2.4 aim at all three. With the passives at bcs the MIM capacitors are smaller, so the replicas' delay is shorter, and the ratio falls from 2.24 at ss_cold to 1.92.

At ff 1.08 V 105 C the detect search could not make a 3x cell. The degraded cell narrowed 4x, the model's floor of 0.15 um, falls only 2.92 times as slowly as a healthy one there, because the hot, fast pull-down and access devices lose less current to narrowing than at the other corners. This is a limit of the bench's means of slowing the cell, not of the monitor, whose trip ratio there is 1.97. It stays a listed miss until the cell is slowed by a means that reaches 3x at every corner.
