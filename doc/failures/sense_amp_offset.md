# Sense amplifier offset far above 15 mV

The offset staircase (benches/blocks/sense_amp_offset.sp) steps BL - BLB from -40 to +40 mV and counts the reads that return 1. Nominal at tt it returns 1 only at +30 and +40 mV, so the amplifier has a systematic offset of 20 to 30 mV. In the 30-sample mismatch run at tt, 11 samples read 0 even at +40 mV and 7 read 1 even at -40 mV, so the sigma is several times the 15 mV allowed and the Pelgrom estimate of about 11 mV does not hold.

Quadrupling the area of the input pair and of the latch, or skewing the set and clear inverters, left the sample outcomes almost unchanged, so neither the pair nor the latch dominates. The likely cause is the evaluation itself: the triode input pair loses its influence once the tails are low, both latch outputs collapse to about mid-rail together, and the decision is then set by small devices (reset PMOS still conducting on the SAE edge, enable switches, the slow regeneration near mid-rail).

Not fixed yet. Candidates: turn the reset devices off before the enable switches conduct (drive the switches from a buffered, sharper copy of SAE), keep the input pair in saturation with a low-kickback arrangement (for example a PMOS-loaded preamplifier stage in front of the latch), and rerun the 30-sample staircase after each change.

The cause was found later and the offset was cut to 23.9 mV sigma, see Sense amplifier offset set by the switches and the latch, not the input pair.
