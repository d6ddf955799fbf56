* katmar_bitcell: ST-1 10T cell
.subckt katmar_bitcell BL BLB WL VDD VSS
* pull-ups: long L, +50 mV write trip
XPL Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XPR QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.20u
* pull-down stacks: minimum, 18 uA at ss_cold
XNL1 Q   QB VNL VSS sg13_lv_nmos w=0.15u l=0.13u
XNL2 VNL QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNR1 QB  Q  VNR VSS sg13_lv_nmos w=0.15u l=0.13u
XNR2 VNR Q  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* feedback: minimum
XNFL VDD Q  VNL VSS sg13_lv_nmos w=0.15u l=0.13u
XNFR VDD QB VNR VSS sg13_lv_nmos w=0.15u l=0.13u
* access: minimum, best write trip
XAXL BL  WL Q  VSS sg13_lv_nmos w=0.15u l=0.13u
XAXR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u
.ends katmar_bitcell
