# Sense amplifier offset set by the switches and the latch, not the input pair

The 30-sample staircase at tt had put the offset at about 75 mV sigma, and the bisection in `benches/blocks/sense_amp_offset.sp` gave 55.9 mV sigma over seeds 1 to 30 with the first-cut sizes (`signoff sim benches/blocks/blocks.toml offset --corner tt --samples 30`, schematic). The bench itself is sound: each sample's two bisections agree within 1.6 mV, so the mismatch draw is kept across the trial runs.

We switched mismatch off (`mm_ok=0`) everywhere except one group of devices at a time, 12 samples at tt each:

| Mismatch only in | Sigma (mV) |
|---|---|
| input pair, 0.6/0.5 um | 16.9 |
| enable and regeneration switches, 1/0.13 um | 36.8 |
| latch NMOS, 1.2/0.2 um | 38.3 |
| latch PMOS | 7.2 |
| reset devices | 3.0 |
| set, clear and output latch | 6.0 |

The input pair works in triode, so its current moves only by the input step over its overdrive (about 0.7 V). The enable switches turn on during the SAE edge, when they are the largest resistance in the stack, and the latch NMOS regenerate on top of them, so a few mV of their threshold outweighs tens of mV at the input. The pair also carries more than Pelgrom's 10 mV, because its width, length and mobility terms act on a 0.7 V overdrive.

Fix: enable switches 4/0.13 um, latch NMOS 2.4/0.3 um, and a dummy gate on the set inverter's output equal to the Q driver's load on the clear side. This gave 24.4 mV sigma over the same 30 seeds, with the nominal offset under 1 mV instead of 22.7 mV. The wide switches made SAE the heaviest strobe (20.8 fF a column), and with a 250 ps SAE edge, as the shared line gave at ss_cold, the sigma rose to 35.4 mV. The switches therefore take a local copy of SAE, two inverters late, and the regeneration switches (3/0.13 um) follow two slow inverters after that. Grounding the tails one fast inverter pair after the local enable gave 28.2 mV, and the slow pair 23.9 mV (a slower pair still gave 23.6 mV). The runs are `signoff sim benches/blocks/blocks.toml offset --corner tt --samples 30` and the same deck in a scratch configuration, schematic.

The remaining spread comes mostly from the input pair, which cannot grow without loading the bitlines (each 0.3 um2 of gate adds about 2.5 fF). The 15 mV budget is still missed. The silent-read bench shows that SAE already comes late enough for a 2.7x cell at every corner (note Column periphery).
