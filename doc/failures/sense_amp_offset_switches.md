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

Fix (sizes only): enable switches 4/0.13 um, regeneration switches 3/0.13 um behind a doubled inverter, latch NMOS 2.4/0.3 um, and a dummy gate on the set inverter's output equal to the Q driver's load on the clear side. The sigma fell to 24.0 mV at tt over the same 30 seeds, and the nominal offset from 22.7 mV to under 1 mV. The remaining spread comes mostly from the input pair, which cannot grow without loading the bitlines (each 0.3 um2 of gate adds about 2.5 fF). The 15 mV budget is still missed, so SAE was moved later instead (see the note Column periphery).
