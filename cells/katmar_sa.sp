* katmar_sa: latch-type sense amplifier with PMOS isolation, one per column.
* While SAE = 0 the isolation PMOS connect BL to node A and BLB to node AB, so the latch
* nodes follow the (precharged) bitlines, the NMOS tail is off, and the output NANDs hold
* SO = SOB = 1 (even while a write pulls one bitline, and so A or AB, low).
* SAE = 1 turns the isolation off and the tail on: the cross-coupled pair resolves into its
* own node capacitance, the lower of A, AB falls, and its inverter and NAND pull SO (A low,
* BL < BLB) or SOB (AB low, BLB < BL) down. SAE = 0 lifts SO and SOB and reconnects the
* bitlines; the low latch node is then recharged by the precharge.
* Load on SAE: 5.1 um of gate per SA (isolation 1.0, tail 2.0, NANDs 2.1).
* Ports: BL BLB SAE SO SOB VDD VSS
.subckt katmar_sa BL BLB SAE SO SOB VDD VSS
* isolation: the fixed 0.5u (copied by the replica); off once SAE is within |Vtp| of VDD
XISL  A   SAE BL  VDD sg13_lv_pmos w=0.50u l=0.13u
XISR  AB  SAE BLB VDD sg13_lv_pmos w=0.50u l=0.13u
* latch input pair: sets the offset. W L = 3.0u x 0.25u = 0.75 um2 gives
* sigma(dVt) = sqrt(2) 3.9 / sqrt(0.75) = 6.4 mV, leaving room for the PMOS, the isolation
* and the rest (0.40 um2 measured 10.7-12.7 mV in all); L = 0.25u keeps gm/C high for that area
XNA   A   AB  T   VSS sg13_lv_nmos w=3.00u l=0.25u
XNAB  AB  A   T   VSS sg13_lv_nmos w=3.00u l=0.25u
* latch PMOS: off at the start (both nodes near VDD), they restore the high side;
* 0.8u x 0.3u: their own mismatch, sqrt(2) 2.2 / sqrt(0.24) = 6.4 mV, acts only late and weighs less
XPA   A   AB  VDD VDD sg13_lv_pmos w=0.80u l=0.30u
XPAB  AB  A   VDD VDD sg13_lv_pmos w=0.80u l=0.30u
* tail on SAE itself: 2.0u, the regeneration then starts as the isolation closes
XNT   T   SAE VSS VSS sg13_lv_nmos w=2.00u l=0.13u
* output inverters on the latch nodes: equal on both sides (the latch stays balanced); the
* wide PMOS puts their trip point high, so AN rises early in A's fall
XIAN  AN  A   VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XIAP  AN  A   VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XIBN  ABN AB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XIBP  ABN AB  VDD VDD sg13_lv_pmos w=0.80u l=0.13u
* SO = NAND(SAE, AN), SOB = NAND(SAE, ABN): series NMOS 0.6u pull the dout input down,
* the SAE device at VSS so its mid-node is already low when AN rises; PMOS 0.45u
XSON1 SO  AN  SM  VSS sg13_lv_nmos w=0.60u l=0.13u
XSON2 SM  SAE VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XSOP1 SO  AN  VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XSOP2 SO  SAE VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XSBN1 SOB ABN SBM VSS sg13_lv_nmos w=0.60u l=0.13u
XSBN2 SBM SAE VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XSBP1 SOB ABN VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XSBP2 SOB SAE VDD VDD sg13_lv_pmos w=0.45u l=0.13u
.ends katmar_sa
