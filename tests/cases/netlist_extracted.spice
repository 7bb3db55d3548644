* leaf cells and the column's extraction, as signoff writes them once the column is listed with its layout
.subckt bitcell BL BLB WL VDD VSS
.ends bitcell
.SUBCKT column BL BLB MBL MBLB WL0 VDD VDDM VSS
.ends column
