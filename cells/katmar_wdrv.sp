* katmar_wdrv: write driver
.subckt katmar_wdrv D WPULSE BL BLB VDD VSS
* idle: junctions only
* D inverter: small
XDN  DB  D      VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XDP  DB  D      VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* WPB: four gates
XWN  WPB WPULSE VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XWP  WPB WPULSE VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* GL NOR: quick rise
XGLP1 GLM  D   VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XGLP2 GL   WPB GLM VDD sg13_lv_pmos w=1.00u l=0.13u
XGLN1 GL   D   VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XGLN2 GL   WPB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* GR NOR, same
XGRP1 GRM  DB  VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XGRP2 GR   WPB GRM VDD sg13_lv_pmos w=1.00u l=0.13u
XGRN1 GR   DB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XGRN2 GR   WPB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* pull-downs: overpower cell
XNBL  BL  GL VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XNBLB BLB GR VSS VSS sg13_lv_nmos w=1.00u l=0.13u
* hold PMOS: beat read pull
XPEL  HL  WPB VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XPXL  BL  BLB HL  VDD sg13_lv_pmos w=0.50u l=0.13u
XPER  HR  WPB VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XPXR  BLB BL  HR  VDD sg13_lv_pmos w=0.50u l=0.13u
.ends katmar_wdrv
