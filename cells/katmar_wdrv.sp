* katmar_wdrv: cross-coupled write driver of one column.
* While WPULSE = 1: D = 1 pulls BLB low, D = 0 pulls BL low, each through one NMOS whose
* gate is a NOR of the data and WPB (WPULSE inverted); a PMOS pair, enabled by WPB and
* gated by the opposite bitline, holds the other bitline at VDD against the cell's pull.
* While WPULSE = 0 both NOR outputs are 0 and both PMOS enables are off: the bitlines see
* only drain junctions (no path to VDD or VSS).
* Ports: D WPULSE BL BLB VDD VSS
.subckt katmar_wdrv D WPULSE BL BLB VDD VSS
* input inverters: D from a register, WPULSE shared by 16 columns: keep their gates small
XDN  DB  D      VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XDP  DB  D      VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* WPB drives two NOR inputs and two enable PMOS: a 2x inverter
XWN  WPB WPULSE VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XWP  WPB WPULSE VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* GL = NOR(D, WPB) = WPULSE & !D: series PMOS 1.0u (about 2.5x the NMOS, for a quick rise
* into the 1.0u pull-down gate), parallel NMOS 0.3u
XGLP1 GLM  D   VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XGLP2 GL   WPB GLM VDD sg13_lv_pmos w=1.00u l=0.13u
XGLN1 GL   D   VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XGLN2 GL   WPB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* GR = NOR(DB, WPB) = WPULSE & D, the same sizes
XGRP1 GRM  DB  VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XGRP2 GR   WPB GRM VDD sg13_lv_pmos w=1.00u l=0.13u
XGRN1 GR   DB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XGRN2 GR   WPB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* pull-downs: 1.0u (the width the replica copies) discharges the bitline and overpowers
* the cell's 0.15u pull-up through the 0.30u access device
XNBL  BL  GL VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XNBLB BLB GR VSS VSS sg13_lv_nmos w=1.00u l=0.13u
* cross-coupled hold: enable PMOS at VDD (gate WPB), gate-on-other-bitline PMOS at the
* bitline; 0.5u outruns the cell's read pull on the side held high, 0.5u junction on BL
XPEL  HL  WPB VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XPXL  BL  BLB HL  VDD sg13_lv_pmos w=0.50u l=0.13u
XPER  HR  WPB VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XPXR  BLB BL  HR  VDD sg13_lv_pmos w=0.50u l=0.13u
.ends katmar_wdrv
