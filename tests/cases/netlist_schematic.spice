* leaf cells only, as signoff writes them while the column is not listed with its layout
.subckt bitcell BL BLB WL VDD VSS
.ends bitcell
.subckt column_periphery A B
.ends column_periphery
