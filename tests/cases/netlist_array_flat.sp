* cells netlist, extracted array: flat, inner nets joined by underscores
.subckt katmar_bitcell BL BLB WL VDD VSS
XPL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.20u
.ends katmar_bitcell
.subckt katmar_array BL0 BL1 BLB0 BLB1 WL0 PRE_B VDD VSS
Xxc0_0_PL xc0_0_Q xc0_0_QB VDD VDD sg13_lv_pmos w=0.15u l=0.20u
Xxc0_0_AXL BL0 WL0 xc0_0_Q VSS sg13_lv_nmos w=0.15u l=0.13u
C0 xc0_0_Q VSS 0.21f
Cw1 BL0 VSS 2.5e-15
Cw2 BL0 WL0
+ 1.5f
Cw3 BLB0 BL0 0.5f
Cw4 BL1 VSS 3e-15
Cw5 BLB1 VSS 2e-15
.ends katmar_array
