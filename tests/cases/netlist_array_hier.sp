* cells netlist, schematic array (two cells of 256)
.subckt katmar_bitcell BL BLB WL VDD VSS
XPL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XPR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.20u
.ends katmar_bitcell
.subckt katmar_array BL0 BL1 BLB0 BLB1 WL0 PRE_B VDD VSS
xc0_0 BL0 BLB0 WL0 VDD VSS katmar_bitcell
xc0_1 BL1 BLB1
+ WL0 VDD VSS katmar_bitcell
xcbl0 BL0 VSS cparasitic c=6f
.ends katmar_array
