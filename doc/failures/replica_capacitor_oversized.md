# Replica capacitor sized from the bitline alone

The first delay element used one copy of the cell's read stack on a 32 fF MIM capacitor, chosen so that the replica would fall at about half the healthy bitline's rate. The delay bench gave D = 648 ps at tt, a trip ratio of about 4.1 against the 2.0 target, and the trip sweep on degraded cells saw no flag up to 2.8 times the healthy fall.

The cause is that the replica's own discharge is only part of D. The armed-pulse gates, the low-point stage's switching lag and the two following inverters add about 250 ps at tt. We now use two stack copies in parallel on a 13.5 fF capacitor (D = 423 ps, trip ratio 2.47 at tt). A third stack copy moved D by only 7 ps, which showed that the capacitor is no longer the useful handle (see the note on the low-point stage lag).
