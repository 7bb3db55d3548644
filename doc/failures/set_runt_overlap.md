# Overlap runt too short to set the latch at ss_cold

Close to the trip point the set pulse is as short as the overlap of the two replica edges, about 66 ps at ss_cold for a cell 3.0 times slow. With minimum NMOS and 0.6 um series PMOS in the overlap NOR and a 0.3 um set device in the latch, the set node peaked at 0.50 V and FLAG stayed low. The overlap there grows by about 130 ps per unit of trip ratio, so such a runt moves the trip point up by about half a unit.

We widened the overlap gate's series PMOS to 1.2 um and the latch's set NMOS to 0.6 um.
