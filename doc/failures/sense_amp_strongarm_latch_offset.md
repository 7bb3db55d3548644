# StrongARM sense amplifier still had 34 mV of offset sigma

A StrongARM amplifier (input pair 1/0.3 um on a clocked tail of 3/0.13 um, all four internal nodes reset to VDD, tail driven through two inverters so that the reset devices are off first) had a nominal offset under 1 mV and no measurable hysteresis. In 30 mismatch samples at tt (seeds 1 to 30, `benches/blocks/sense_amp_offset.sp`, schematic) the offset sigma was 33.7 mV. Tripling the input pair's area only brought it to 28 mV in 10 samples. With mismatch switched off in the four latch devices (`mm_ok=0`) it fell to 12.2 mV, so the latch sets the offset.

The cause is the low gain in front of the latch. With the bitlines near VDD the input pair has about 0.7 V of overdrive, the drains of the pair fall to about 50 mV within 20 ps of the tail, and the pair is in triode while both latch outputs are still near mid-rail. A weaker tail kept the drains higher but made SAE to Q slower (445 ps at 0.4/0.5 um) and raised the kickback.

Not fixed. The next candidate is a two-stage (double-tail) amplifier, in which the input pair integrates on its own reset drains while still in saturation and a separate latch stage is started by those drains, so that the latch mismatch is divided by the preamplifier gain.

Kickback of this form was held to 20 to 31 mV (bitlines through 2 kohm) by two dummy NMOS of the input pair's size on BL and BLB, with source and drain on a node that rises with the tail drive, so that their channel charge returns to the bitline as the input pair's channel forms.
