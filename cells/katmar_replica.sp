* katmar_replica: replica path, MIM trim
.subckt katmar_replica RWL TRIM0 TRIM1 TRIM2 PRE_B RDONE VDD VSS
* decoder row chain copy: same sizes
* RWL wire: centres the skew on the extracted WL15
XCRWL RWL VSS cparasitic c=3f
* predecoder A: literals on
XPA0N1 NA0 RWL NA0M1 VSS sg13_lv_nmos w=1.50u l=0.13u
XPA0N2 NA0M1 VDD NA0M2 VSS sg13_lv_nmos w=1.50u l=0.13u
XPA0N3 NA0M2 VDD VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XPA0P1 NA0 RWL VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XPA0P2 NA0 VDD VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPA0P3 NA0 VDD VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* predecoder A: idle loads
XPA1N1 NA1 RWL NA1M1 VSS sg13_lv_nmos w=1.50u l=0.13u
XPA1N2 NA1M1 VDD NA1M2 VSS sg13_lv_nmos w=1.50u l=0.13u
XPA1N3 NA1M2 VSS VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XPA1P1 NA1 RWL VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XPA1P2 NA1 VDD VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPA1P3 NA1 VSS VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPA2N1 NA2 RWL NA2M1 VSS sg13_lv_nmos w=1.50u l=0.13u
XPA2N2 NA2M1 VSS NA2M2 VSS sg13_lv_nmos w=1.50u l=0.13u
XPA2N3 NA2M2 VDD VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XPA2P1 NA2 RWL VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XPA2P2 NA2 VSS VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPA2P3 NA2 VDD VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPA3N1 NA3 RWL NA3M1 VSS sg13_lv_nmos w=1.50u l=0.13u
XPA3N2 NA3M1 VSS NA3M2 VSS sg13_lv_nmos w=1.50u l=0.13u
XPA3N3 NA3M2 VSS VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XPA3P1 NA3 RWL VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XPA3P2 NA3 VSS VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPA3P3 NA3 VSS VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* the lead: a branch of the chain of its own (a copy of the predecoder gate,
* then RCWL's driver) rises with PA, two gates ahead of RWLF, and opens the
* reading cells about t_det + t_rbl(0) ahead of WL15. An inverter on NA0
* itself loaded the chain: RWLF slowed as much as RCWL gained (48 mV at
* code 0, tt, with the RCWL wire below).
* 0.9x the copy: sets the lead, 22.5 mV at code 0, tt (0.8x: 29.1, 1x: 18.2);
* the window's top half, as the SA reads only a part of the split at code 0
XLC1N RCB RWL RCM1 VSS sg13_lv_nmos w=1.35u l=0.13u
XLC2N RCM1 VDD RCM2 VSS sg13_lv_nmos w=1.35u l=0.13u
XLC3N RCM2 VDD VSS VSS sg13_lv_nmos w=1.35u l=0.13u
XLC1P RCB RWL VDD VDD sg13_lv_pmos w=1.80u l=0.13u
XLC2P RCB VDD VDD VDD sg13_lv_pmos w=0.54u l=0.13u
XLC3P RCB VDD VDD VDD sg13_lv_pmos w=0.54u l=0.13u
* RCWL driver: 32 access gates and ~30 um of wire
XLDN RCWL RCB VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XLDP RCWL RCB VDD VDD sg13_lv_pmos w=3.20u l=0.13u
* RCWL wire: the replica column's 16 rows
XCRCWL RCWL VSS cparasitic c=8f
* line driver A
XDAN PA NA0 VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XDAP PA NA0 VDD VDD sg13_lv_pmos w=3.00u l=0.13u
XCA PA VSS cparasitic c=6f
* predecoder B: literals on
XPB0N1 NB0 RWL NB0M1 VSS sg13_lv_nmos w=1.50u l=0.13u
XPB0N2 NB0M1 VDD NB0M2 VSS sg13_lv_nmos w=1.50u l=0.13u
XPB0N3 NB0M2 VDD VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XPB0P1 NB0 RWL VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XPB0P2 NB0 VDD VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPB0P3 NB0 VDD VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* predecoder B: idle loads
XPB1N1 NB1 RWL NB1M1 VSS sg13_lv_nmos w=1.50u l=0.13u
XPB1N2 NB1M1 VDD NB1M2 VSS sg13_lv_nmos w=1.50u l=0.13u
XPB1N3 NB1M2 VSS VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XPB1P1 NB1 RWL VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XPB1P2 NB1 VDD VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPB1P3 NB1 VSS VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPB2N1 NB2 RWL NB2M1 VSS sg13_lv_nmos w=1.50u l=0.13u
XPB2N2 NB2M1 VSS NB2M2 VSS sg13_lv_nmos w=1.50u l=0.13u
XPB2N3 NB2M2 VDD VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XPB2P1 NB2 RWL VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XPB2P2 NB2 VSS VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPB2P3 NB2 VDD VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPB3N1 NB3 RWL NB3M1 VSS sg13_lv_nmos w=1.50u l=0.13u
XPB3N2 NB3M1 VSS NB3M2 VSS sg13_lv_nmos w=1.50u l=0.13u
XPB3N3 NB3M2 VSS VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XPB3P1 NB3 RWL VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XPB3P2 NB3 VSS VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPB3P3 NB3 VSS VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* line driver B
XDBN PB NB0 VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XDBP PB NB0 VDD VDD sg13_lv_pmos w=3.00u l=0.13u
XCB PB VSS cparasitic c=6f
* row gate, WL driver
XRN1 WB PA WBM VSS sg13_lv_nmos w=2.50u l=0.13u
XRN2 WBM PB VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XRP1 WB PA VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XRP2 WB PB VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XWN RWLF WB VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XWP RWLF WB VDD VDD sg13_lv_pmos w=6.00u l=0.13u
* idle row gates: load
XLA0N1 WA0 PA WA0M VSS sg13_lv_nmos w=2.50u l=0.13u
XLA0N2 WA0M VSS VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XLA0P1 WA0 PA VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XLA0P2 WA0 VSS VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XLB0N1 WC0 VSS WC0M VSS sg13_lv_nmos w=2.50u l=0.13u
XLB0N2 WC0M PB VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XLB0P1 WC0 VSS VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XLB0P2 WC0 PB VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XLA1N1 WA1 PA WA1M VSS sg13_lv_nmos w=2.50u l=0.13u
XLA1N2 WA1M VSS VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XLA1P1 WA1 PA VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XLA1P2 WA1 VSS VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XLB1N1 WC1 VSS WC1M VSS sg13_lv_nmos w=2.50u l=0.13u
XLB1N2 WC1M PB VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XLB1P1 WC1 VSS VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XLB1P2 WC1 PB VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XLA2N1 WA2 PA WA2M VSS sg13_lv_nmos w=2.50u l=0.13u
XLA2N2 WA2M VSS VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XLA2P1 WA2 PA VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XLA2P2 WA2 VSS VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XLB2N1 WC2 VSS WC2M VSS sg13_lv_nmos w=2.50u l=0.13u
XLB2N2 WC2M PB VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XLB2P1 WC2 VSS VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XLB2P2 WC2 PB VDD VDD sg13_lv_pmos w=2.00u l=0.13u
* dummy WL wire: WL15 extracted
XCRWLF RWLF VSS cparasitic c=21.8f
* RWLF's load: WL15's 32 access gates, 16 on a 0 side, 16 on a 1 side
XRD0AX VSS RWLF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRD1AX VDD RWLF VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRD2AX VSS RWLF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRD3AX VDD RWLF VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRD4AX VSS RWLF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRD5AX VDD RWLF VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRD6AX VSS RWLF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRD7AX VDD RWLF VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRD8AX VSS RWLF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRD9AX VDD RWLF VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRD10AX VSS RWLF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRD11AX VDD RWLF VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRD12AX VSS RWLF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRD13AX VDD RWLF VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRD14AX VSS RWLF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRD15AX VDD RWLF VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRD16AX VSS RWLF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRD17AX VDD RWLF VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRD18AX VSS RWLF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRD19AX VDD RWLF VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRD20AX VSS RWLF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRD21AX VDD RWLF VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRD22AX VSS RWLF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRD23AX VDD RWLF VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRD24AX VSS RWLF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRD25AX VDD RWLF VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRD26AX VSS RWLF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRD27AX VDD RWLF VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRD28AX VSS RWLF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRD29AX VDD RWLF VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XRD30AX VSS RWLF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRD31AX VDD RWLF VDD VSS sg13_lv_nmos w=0.15u l=0.13u
* 32 reading cells: the 0 side of a cell holding 0, opened by RCWL
XRC0PL RQ0 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC0N1 RQ0 VDD RVN0 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC0N2 RVN0 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC0NF VDD RQ0 RVN0 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC0AX RBL RCWL RQ0 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC1PL RQ1 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC1N1 RQ1 VDD RVN1 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC1N2 RVN1 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC1NF VDD RQ1 RVN1 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC1AX RBL RCWL RQ1 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC2PL RQ2 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC2N1 RQ2 VDD RVN2 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC2N2 RVN2 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC2NF VDD RQ2 RVN2 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC2AX RBL RCWL RQ2 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC3PL RQ3 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC3N1 RQ3 VDD RVN3 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC3N2 RVN3 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC3NF VDD RQ3 RVN3 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC3AX RBL RCWL RQ3 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC4PL RQ4 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC4N1 RQ4 VDD RVN4 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC4N2 RVN4 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC4NF VDD RQ4 RVN4 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC4AX RBL RCWL RQ4 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC5PL RQ5 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC5N1 RQ5 VDD RVN5 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC5N2 RVN5 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC5NF VDD RQ5 RVN5 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC5AX RBL RCWL RQ5 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC6PL RQ6 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC6N1 RQ6 VDD RVN6 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC6N2 RVN6 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC6NF VDD RQ6 RVN6 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC6AX RBL RCWL RQ6 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC7PL RQ7 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC7N1 RQ7 VDD RVN7 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC7N2 RVN7 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC7NF VDD RQ7 RVN7 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC7AX RBL RCWL RQ7 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC8PL RQ8 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC8N1 RQ8 VDD RVN8 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC8N2 RVN8 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC8NF VDD RQ8 RVN8 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC8AX RBL RCWL RQ8 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC9PL RQ9 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC9N1 RQ9 VDD RVN9 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC9N2 RVN9 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC9NF VDD RQ9 RVN9 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC9AX RBL RCWL RQ9 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC10PL RQ10 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC10N1 RQ10 VDD RVN10 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC10N2 RVN10 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC10NF VDD RQ10 RVN10 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC10AX RBL RCWL RQ10 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC11PL RQ11 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC11N1 RQ11 VDD RVN11 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC11N2 RVN11 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC11NF VDD RQ11 RVN11 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC11AX RBL RCWL RQ11 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC12PL RQ12 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC12N1 RQ12 VDD RVN12 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC12N2 RVN12 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC12NF VDD RQ12 RVN12 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC12AX RBL RCWL RQ12 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC13PL RQ13 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC13N1 RQ13 VDD RVN13 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC13N2 RVN13 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC13NF VDD RQ13 RVN13 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC13AX RBL RCWL RQ13 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC14PL RQ14 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC14N1 RQ14 VDD RVN14 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC14N2 RVN14 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC14NF VDD RQ14 RVN14 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC14AX RBL RCWL RQ14 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC15PL RQ15 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC15N1 RQ15 VDD RVN15 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC15N2 RVN15 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC15NF VDD RQ15 RVN15 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC15AX RBL RCWL RQ15 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC16PL RQ16 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC16N1 RQ16 VDD RVN16 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC16N2 RVN16 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC16NF VDD RQ16 RVN16 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC16AX RBL RCWL RQ16 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC17PL RQ17 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC17N1 RQ17 VDD RVN17 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC17N2 RVN17 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC17NF VDD RQ17 RVN17 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC17AX RBL RCWL RQ17 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC18PL RQ18 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC18N1 RQ18 VDD RVN18 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC18N2 RVN18 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC18NF VDD RQ18 RVN18 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC18AX RBL RCWL RQ18 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC19PL RQ19 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC19N1 RQ19 VDD RVN19 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC19N2 RVN19 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC19NF VDD RQ19 RVN19 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC19AX RBL RCWL RQ19 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC20PL RQ20 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC20N1 RQ20 VDD RVN20 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC20N2 RVN20 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC20NF VDD RQ20 RVN20 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC20AX RBL RCWL RQ20 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC21PL RQ21 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC21N1 RQ21 VDD RVN21 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC21N2 RVN21 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC21NF VDD RQ21 RVN21 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC21AX RBL RCWL RQ21 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC22PL RQ22 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC22N1 RQ22 VDD RVN22 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC22N2 RVN22 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC22NF VDD RQ22 RVN22 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC22AX RBL RCWL RQ22 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC23PL RQ23 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC23N1 RQ23 VDD RVN23 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC23N2 RVN23 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC23NF VDD RQ23 RVN23 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC23AX RBL RCWL RQ23 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC24PL RQ24 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC24N1 RQ24 VDD RVN24 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC24N2 RVN24 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC24NF VDD RQ24 RVN24 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC24AX RBL RCWL RQ24 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC25PL RQ25 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC25N1 RQ25 VDD RVN25 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC25N2 RVN25 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC25NF VDD RQ25 RVN25 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC25AX RBL RCWL RQ25 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC26PL RQ26 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC26N1 RQ26 VDD RVN26 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC26N2 RVN26 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC26NF VDD RQ26 RVN26 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC26AX RBL RCWL RQ26 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC27PL RQ27 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC27N1 RQ27 VDD RVN27 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC27N2 RVN27 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC27NF VDD RQ27 RVN27 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC27AX RBL RCWL RQ27 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC28PL RQ28 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC28N1 RQ28 VDD RVN28 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC28N2 RVN28 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC28NF VDD RQ28 RVN28 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC28AX RBL RCWL RQ28 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC29PL RQ29 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC29N1 RQ29 VDD RVN29 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC29N2 RVN29 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC29NF VDD RQ29 RVN29 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC29AX RBL RCWL RQ29 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC30PL RQ30 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC30N1 RQ30 VDD RVN30 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC30N2 RVN30 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC30NF VDD RQ30 RVN30 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC30AX RBL RCWL RQ30 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC31PL RQ31 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XRC31N1 RQ31 VDD RVN31 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC31N2 RVN31 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRC31NF VDD RQ31 RVN31 VSS sg13_lv_nmos w=0.15u l=0.13u
XRC31AX RBL RCWL RQ31 VSS sg13_lv_nmos w=0.15u l=0.13u
* column loads on RBL
* precharge copy
XPC1 RBL PRE_B VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XPC2 VDD PRE_B VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XPEQ RBL PRE_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* trim caps' charge, ~540 fF at code 7: the copy alone left RBL short at ss 125 C
XPCT RBL PRE_B VDD VDD sg13_lv_pmos w=6.43u l=0.13u
* SA copy, isolation on
XSAI RSAI VSS RBL VDD sg13_lv_pmos w=0.50u l=0.13u
XSNA RSAI VDD RST VSS sg13_lv_nmos w=3.00u l=0.25u
XSNAB VDD RSAI RST VSS sg13_lv_nmos w=3.00u l=0.25u
XSPA RSAI VDD VDD VDD sg13_lv_pmos w=0.80u l=0.30u
XSPAB VDD RSAI VDD VDD sg13_lv_pmos w=0.80u l=0.30u
XSNT RST VSS VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XSIAN RSAN RSAI VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XSIAP RSAN RSAI VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XSON1 VDD RSAN RSM VSS sg13_lv_nmos w=0.60u l=0.13u
XSON2 RSM VSS VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XSOP1 VDD RSAN VDD VDD sg13_lv_pmos w=0.45u l=0.13u
* write driver copy, idle
XWDN RBL VSS VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XWPXL RBL VDD RWHL VDD sg13_lv_pmos w=0.50u l=0.13u
XWPEL RWHL VDD VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XWPXR VDD RBL RWHR VDD sg13_lv_pmos w=0.50u l=0.13u
XWPER RWHR VDD VDD VDD sg13_lv_pmos w=0.50u l=0.13u
* bitline wire: BL15 extracted
XCRBL RBL VSS cparasitic c=6.7f
* trim: 6.15u units: split at code 2 >= 130 mV at ff_hot (6u: 129.9 mV)
* and WL15 to SAE <= 0.22 ns at ss_cold, code 2 (6.3u: 0.223 ns)
* switches: R_on C 16 ps, scaled with the units
* An unused cap is tied to RBL: floating, it would swing below VSS,
* turn its switch on and load RBL by its history.
XCT00 RBL TB0 cap_cmim w=6.15u l=6.15u
XST0 TB0 TRIM0 VSS VSS sg13_lv_nmos w=4.07u l=0.13u
XSH0 RBL TRB0 TB0 VSS sg13_lv_nmos w=0.30u l=0.13u
XTI0N TRB0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XTI0P TRB0 TRIM0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XCT10 RBL TB1 cap_cmim w=6.15u l=6.15u
XCT11 RBL TB1 cap_cmim w=6.15u l=6.15u
XST1 TB1 TRIM1 VSS VSS sg13_lv_nmos w=8.15u l=0.13u
XSH1 RBL TRB1 TB1 VSS sg13_lv_nmos w=0.30u l=0.13u
XTI1N TRB1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XTI1P TRB1 TRIM1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XCT20 RBL TB2 cap_cmim w=6.15u l=6.15u
XCT21 RBL TB2 cap_cmim w=6.15u l=6.15u
XCT22 RBL TB2 cap_cmim w=6.15u l=6.15u
XCT23 RBL TB2 cap_cmim w=6.15u l=6.15u
XST2 TB2 TRIM2 VSS VSS sg13_lv_nmos w=16.30u l=0.13u
XSH2 RBL TRB2 TB2 VSS sg13_lv_nmos w=0.30u l=0.13u
XTI2N TRB2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XTI2P TRB2 TRIM2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* detector: trips high, ~35 fF of RDONE
* 10u: a wider PMOS loads RBL as much as it gains (14u tried)
* NMOS: reset edge only
XDTN RDONE RBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XDTP RDONE RBL VDD VDD sg13_lv_pmos w=10.00u l=0.13u
.ends katmar_replica
