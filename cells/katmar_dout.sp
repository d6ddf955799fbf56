* katmar_dout: output latch
.subckt katmar_dout SO SOB SAE Q VDD VSS
* SAE unused: kept for the column's port order; the SA holds SO, SOB high while SAE is low.
* set: one stage
XPS  Q   SOB VDD VDD sg13_lv_pmos w=1.60u l=0.13u
* reset: two stages
XSIN SON SO  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XSIP SON SO  VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XNR  Q   SON VSS VSS sg13_lv_nmos w=0.80u l=0.13u
* hold latch: forward minimum
XL1N QB  Q   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XL1P QB  Q   VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* back inverter: weak, long L
XL2N Q   QB  VSS VSS sg13_lv_nmos w=0.30u l=0.30u
XL2P Q   QB  VDD VDD sg13_lv_pmos w=0.30u l=0.30u
.ends katmar_dout
