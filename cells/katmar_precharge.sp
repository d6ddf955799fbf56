* katmar_precharge: bitline precharge and equaliser of one column.
* On while PRE_B = 0: two PMOS pull BL and BLB to VDD, a third shorts BL to BLB so that
* both start the read at the same level. The bulk of every PMOS is VDD (no bulk port).
* Sizes are the ones that the replica bitline copies as load; they restore a full write
* swing far inside the 2 ns budget at ss_cold, so nothing is gained by widening them.
* Ports: BL BLB PRE_B VDD
.subckt katmar_precharge BL BLB PRE_B VDD
* precharge: 0.5u pulls a ~20 fF bitline from 0 to VDD in a few 100 ps at ss_cold, 1.08 V
XPBL  BL  PRE_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPBLB BLB PRE_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* equaliser: narrower, it only removes the last few mV between BL and BLB
XPEQ  BL  PRE_B BLB VDD sg13_lv_pmos w=0.3u l=0.13u
.ends katmar_precharge
