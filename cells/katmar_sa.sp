* katmar_sa: latch sense amplifier
.subckt katmar_sa BL BLB SAE SO SOB VDD VSS
* isolation: replica copies
XISL  A   SAE BL  VDD sg13_lv_pmos w=0.50u l=0.13u
XISR  AB  SAE BLB VDD sg13_lv_pmos w=0.50u l=0.13u
* input pair: 6.4 mV sigma
XNA   A   AB  T   VSS sg13_lv_nmos w=3.00u l=0.25u
XNAB  AB  A   T   VSS sg13_lv_nmos w=3.00u l=0.25u
* latch PMOS: 1.6u restores the losing side; 0.8u let it sag to 0.56 V and
* both outputs fire (ff_hot, split 160 mV)
XPA   A   AB  VDD VDD sg13_lv_pmos w=1.60u l=0.30u
XPAB  AB  A   VDD VDD sg13_lv_pmos w=1.60u l=0.30u
* tail: on with SAE
XNT   T   SAE VSS VSS sg13_lv_nmos w=2.00u l=0.13u
* output inverters: trip above mid, under the losing side's sag
XIAN  AN  A   VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XIAP  AN  A   VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XIBN  ABN AB  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XIBP  ABN AB  VDD VDD sg13_lv_pmos w=0.80u l=0.13u
* SO NAND: SAE at VSS
XSON1 SO  AN  SM  VSS sg13_lv_nmos w=0.60u l=0.13u
XSON2 SM  SAE VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XSOP1 SO  AN  VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XSOP2 SO  SAE VDD VDD sg13_lv_pmos w=0.45u l=0.13u
* SOB NAND, same
XSBN1 SOB ABN SBM VSS sg13_lv_nmos w=0.60u l=0.13u
XSBN2 SBM SAE VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XSBP1 SOB ABN VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XSBP2 SOB SAE VDD VDD sg13_lv_pmos w=0.45u l=0.13u
.ends katmar_sa
