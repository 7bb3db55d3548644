# Error register replica fought its precharge

The error register's LOW-path replica drove both devices of its read stack from the end of the twenty-inverter skew chain. When CLK fell, the precharge device turned on at once, but the stack stayed on until the fall of go had run down the chain, about 0.5 ns at tt. For that time about 50 uA flowed from VDDM through the precharge and the stack, and the replica rose slowly from 0 V to 1.0 V against it. The replica section drew 37 fJ a read cycle, of which about 25 fJ was this fight (monpower deck with each section's supply metered through a 0 V source, schematic, tt).

The stack's pull-down is now driven by go itself, which falls one gate after CLK, so the stack is off before the precharge has moved the node. The turn-on is still set by the end of the chain, because go rises long before it.
