# Minimum-width replica stack raised the trip ratio at ss_cold

To cut the pulse detector's charge further, the replica stacks were narrowed to the minimum width (access 0.15/1.5 um, pull-down 0.16/0.13 um) with the gate capacitor at 0.56/0.56 um and the MIM capacitor at 1.55 x 1.55 um, in proportion to the narrower stack, and the overlap gate's PMOS were halved to 0.6 um. The block trip search gave 2.34 at tt. With the overlap gate restored to 1.2 um it gave 2.21 at tt but 2.52 at ss_cold, against 2.36 with the stack at 0.19/1.5 um (`signoff sim benches/blocks/blocks.toml trip_blocks --corner tt,ss_cold`, schematic).

A 0.15 um device sits on the narrow-width shift of its threshold, which is largest at cold, so the stack's current falls more than its width there and D grows. The halved overlap gate sets the latch later, which needs a longer overlap at every corner. Both changes were dropped. The replicas stay at 0.19/1.5 um and 0.21/0.13 um, with the 1.2 um overlap gate.
