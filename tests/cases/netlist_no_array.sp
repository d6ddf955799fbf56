* cells netlist without the array
.subckt katmar_bitcell BL BLB WL VDD VSS
XPL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.20u
.ends katmar_bitcell
