* katmar_bitcell: ST-1 Schmitt-trigger 10T bit cell.
* Left half stores Q, right half stores QB. Each inverter's pull-down is a stack of two
* NMOS (N1 on top, N2 at VSS) with mid-node VN; the feedback NMOS NF (drain VDD, gate on
* the half's own output, source on VN) lifts VN of the half that holds a 1, so that its
* pull-down needs a higher input to trip: the Schmitt action that keeps a read from flipping it.
* Sizes (benches snm, write_margin and cell_dc, 50 mismatch samples at each of the five
* corners): the Schmitt feedback gives the read margin even with a minimum stack, so every
* NMOS is minimum width; the worst margins are read SNM at fs_hot and write trip at sf_cold.
* Ports: BL BLB WL VDD VSS
.subckt katmar_bitcell BL BLB WL VDD VSS
* pull-ups: minimum width, L = 0.20u (not 0.13u) weakens them against the access device in a
* write: +50 mV of bitline trip at sf_cold, and less off current in the 0-side pull-up
XPL Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.20u
XPR QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.20u
* stacked pull-downs: minimum; wider ones add under 15% read current (narrow-width effect makes
* the 0.15u device strong for its width) and do not move the read SNM; AX+N1+N2 still sink
* about 18 uA at ss_cold (>= 10 uA)
XNL1 Q   QB VNL VSS sg13_lv_nmos w=0.15u l=0.13u
XNL2 VNL QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNR1 QB  Q  VNR VSS sg13_lv_nmos w=0.15u l=0.13u
XNR2 VNR Q  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* feedback NMOS: minimum size, it only has to hold VN of the 1-side near VDD-Vt
XNFL VDD Q  VNL VSS sg13_lv_nmos w=0.15u l=0.13u
XNFR VDD QB VNR VSS sg13_lv_nmos w=0.15u l=0.13u
* access: minimum; the read bump on the 0 node (0.20 V at ss_cold to 0.40 V at ff_hot) stays under the raised
* trip of the 1-side inverter, and the write trip at sf_cold is highest at this width
XAXL BL  WL Q  VSS sg13_lv_nmos w=0.15u l=0.13u
XAXR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u
.ends katmar_bitcell
