* katmar_sa with made-up sizes, a continuation and a multiplier
.subckt katmar_bitcell BL BLB WL VDD VSS
XAL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u
.ends katmar_bitcell
.subckt katmar_sa BL BLB SAE SO SOB VDD VSS
XISL A SAE BL VDD sg13_lv_pmos w=1.50u l=0.13u
XISR AB SAE BLB VDD sg13_lv_pmos
+ w=1.50u l=0.13u
XNA A AB T VSS sg13_lv_nmos w=3.00u l=0.25u
XNT T SAE VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XSON2 SM SAE VSS VSS sg13_lv_nmos w=0.60u l=0.13u m=2
XSOP2 SO SAE VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XLNG SO SAE VDD VDD sg13_lv_pmos w=1.00u l=0.30u
XCSAE SAE VSS cparasitic c=8f
.ends katmar_sa
