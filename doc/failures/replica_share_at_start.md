# Replica charge shared at the start of the run

The replicas were first brought to their rest level by sharing charge with the emptied MIM capacitor only when each replica started, through a transmission gate switched by run (or by fall). Near mid-rail at ss_cold both devices of that gate are close to threshold, so the share took longer than the stack needed to pull the node down. The highest level the MIM node reached was 0.45 V at ss_cold, below V_H (0.505 V), and 0.67 V at tt, so the second replica passed V_H at once and the trip ratio rose to 2.9 at ss_cold (trip search on the blocks, schematic).

We now share the charge when CLR falls, well before any pulse, so the replica is settled at its rest level when the stack turns on. The stack draws no current during the share, so the low phase stays free of static current.
