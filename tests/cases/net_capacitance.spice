* two nets whose larger coupling comes first in one and last in the other by name
.subckt array BL BLB WL0 WL1 VDD VSS
Cw0 BL alpha 1e-15
Cw1 BL zeta 2e-15
Cw2 BLB alpha 2e-15
Cw3 BLB zeta 1e-15
Cw4 BL WL0 0.5e-15
Cw5 BL WL1 0.25e-15
Cw6 BLB VSS 0.01e-15
.ends array
