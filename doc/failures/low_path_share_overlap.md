# Error register replica rested low

The error register's LOW-path replica first switched its share gate with CLK and emptied its MIM capacitor with clkb, one inverter later. For that inverter delay both devices conducted when CLK rose, part of the shared charge went to ground, and the replica rested at 0.85 V against 0.94 V for the pulse detector's replica at ff_hot. It then passed V_H about 100 ps early, and the LOW path fell 52 to 103 ps before the latest flag set at four of the five corners (trip search on the blocks, schematic).

The share gate now opens on clkd, a second inverter after clkb, and the skew chain has sixteen inverters. The LOW margin is 63 ps or more at every corner.
