* a small column extraction for the wire scaling tests
.subckt bitcell BL BLB WL VDD VSS
c1 BL VSS 1f
.ends bitcell
.subckt column BL BLB MBL MBLB CLR ARM VDD VDDM VSS
X0 pulse_t xdetect_t_xn VDDM VDDM sg13_lv_pmos w=0.6u l=0.13u
X1 xpulse_t_repr CLR xpulse_t_sider VDDM sg13_lv_pmos w=0.3u l=0.13u
Cw0 pulse_t VSS 2e-15
Cw1 xpulse_t_repr CLR 1e-15
Cw2 low_t MBL 3e-15
Cw3 BL VSS 4e-15
Cw4 xcell0_q xcell0_qb 5e-16
Cw5 CLR VSS 1.5e-15
Cw6 xerr_go xpulse_c_run 0.25f
.ends column
