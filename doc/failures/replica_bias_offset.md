# Replica biased at the self-bias point instead of V_H

The first delay element held its replica node at V_H by closing a copy of the high-point first stage on itself. That node settles where the stage's input equals its output, not where the output crosses mid-rail, which is how V_H is defined. The rest voltage was 25 mV above V_H at tt and 48 mV above at ss_cold (0.553 V against 0.505 V), a third of the 141 mV window there, so the replica's run to V_L was longer at exactly the corner that already tripped late. The bias stage also drew about 3 uA for the whole low phase.

We dropped the bias stage. Both replicas now rest at VDD behind a plain PMOS precharge, and V_H and V_L are sensed by copies of the detector's own stages.
