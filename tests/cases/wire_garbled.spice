* a column extraction with a capacitor line cut short
.subckt column BL BLB MBL MBLB CLR VDDM VSS
Cw0 pulse_t VSS 2e-15
Cw1 xpulse_t_repr CLR
.ends column
