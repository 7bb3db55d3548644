# DONE of a 3x read at the capture at ss 1.08 V 105 C

## Symptom

After the detector's first stages were enlarged for matching, `detect` at ss 1.08 V 105 C (`signoff sim benches/blocks/blocks.toml detect --corner ss_hot`, schematic, commit 324cc88) still flagged every 3x read, but FLAG set only 0.39 ns and DONE 0.02 ns before the capture, against the 0.5 ns and 0.3 ns budgets. Before the change the same bench gave 0.84 and 0.47 ns.

## Cause

A diagnostic copy of that run's deck, with the monitor's inner nets saved, gave these times for the 3x read of BL, from CLK's falling edge:

| Event | ns |
|---|---|
| BL at 80 % | -3.21 |
| PULSE rises | -1.57 |
| BL at 30 % | -1.29 |
| PULSE falls | -0.66 |
| FLAG rises | 0.77 |
| PCHB falls | 0.83 |
| DONE rises | 1.15 |
| ECLK falls (capture) | 1.17 |
| DONE falls | 1.36 |
| CLR rises | 1.62 |

PULSE rises 1.64 ns after BL passes 80 %, so at this corner the enlarged first stages switch low on the bitline and the whole comparison ends late, while the trip ratio stays at 1.94. The capture cannot simply move later, because the precharge starts 0.34 ns before it and ends DONE 0.19 ns after it.

## Fix

Ten inverters between the replica wordline's detector and the gate that makes `quietn` hold back the latches' opening, the precharge, the capture and the clear together, so their order and DONE's hold after the capture stay as they were, and the capture comes later at ss 1.08 V 105 C. The precharge starts later by the same amount and still has most of the 5 ns low phase.
