* katmar_precharge: precharge, equaliser
.subckt katmar_precharge BL BLB PRE_B VDD
* precharge: 20 fF in a few 100 ps
XPBL  BL  PRE_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPBLB BLB PRE_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* equaliser: last mV only
XPEQ  BL  PRE_B BLB VDD sg13_lv_pmos w=0.3u l=0.13u
.ends katmar_precharge
