# Trip ratio raised by the latch's set time at slow-gate corners

With both replicas resting near V_H and every first stage copied, the trip ratio still spread from 1.77 (ff_hot) to 2.47 (ss_cold) in the trip search on the blocks (schematic). The latch sets only when the overlap of the two replica edges lasts a few gate delays, so the flag trips at W = D + t_set rather than at W = D. In units of trip ratio this offset is t_set/(k T_h), about 0.45 a gate at ss_cold, where gates are slow and k T_h is only about 100 ps, and under 0.1 a gate at ff_hot.

Four inverters now delay the start of the second replica, which takes gate delays out of D at the same rate as the set time adds them. The MIM capacitor was enlarged to bring tt back to 2.0. The search then gave 1.79 to 2.29 across the five corners.
