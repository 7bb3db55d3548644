# Early stop of the second replica moved its charge into the low-point load

## Symptom

The second replica in a healthy read kept falling for about 0.45 ns after its copy had passed V_H, to 0.17 V at tt, because its pull-down stops only when the stop has run through the start latch, the falling-edge start and the whole set-time skew. The last skew stage was made a NOR of the skew and `runk`, the start latch's node that rises first when DONE's inverse falls. Its held-on PMOS took `runk` as its gate and a minimum NMOS on `runk` pulled `fallr` low, so the second replica stopped one gate after the stop began.

On the metered copy of the monpower deck (schematic, tt, cells of commit e2dcffa) the column drew 210.6 fJ a read against 206.7 fJ before, 11.83 uW per bitline against 11.64. The second replica now ended at 0.31 V at tt and 0.18 V at ss_cold instead of 0.17 and 0.06 V (copy of the delay bench).

| Section of the falling bitline's pulse detector (fJ) | Before | Early stop |
|---|---|---|
| Replica bitlines | 37.5 | 35.5 |
| Second replica's low-point load | 3.8 | 7.7 |
| Start latch | 15.5 | 17.0 |
| Set-time skew | 8.0 | 8.4 |

## Cause

The replica saved 2.1 fJ of recharge, but it now rests near V_L, where the doubled low-point load on it has both its PMOS stack and its long NMOS on. That stage draws a static current for the rest of the high phase, 3.9 fJ at tt. The NOR's two gates on `runk` cost 1.5 fJ more in the start latch. D also fell by 7 ps at tt and 14 ps at ss_cold on the copy of the delay bench, which would have needed the skew set again.

## Fix

The last skew stage is a plain held-on stage again, so the second replica falls past V_L before it stops. A replica stop only saves energy if it stops well away from both switching points of the copies and loads it drives, which leaves little to gain. The trip search was not run on this step.
