* katmar_dout: output latch and Q driver of one column.
* Q is the node of a set-reset latch: SOB low turns on PMOS XPS, which pulls Q up (Q = 1);
* SO low turns on, through inverter XSI, NMOS XNR, which pulls Q down (Q = 0). While SO and
* SOB are both high both are off and the latch (XL1 forward, XL2 back) holds Q, always
* driven. XL2 is weak (long L) so XPS and XNR overpower it without a fight that costs time.
* The SA holds SO and SOB high whenever SAE is low, so a write or a no-op cannot reach Q;
* the SAE port is kept for the column's port order and is not used here.
* Ports: SO SOB SAE Q VDD VSS
.subckt katmar_dout SO SOB SAE Q VDD VSS
* set: SOB straight onto a 1.6u PMOS: one stage from the SA to Q rising
XPS  Q   SOB VDD VDD sg13_lv_pmos w=1.60u l=0.13u
* reset: SO through a 0.4u/0.8u inverter onto a 0.8u NMOS: two stages to Q falling
XSIN SON SO  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XSIP SON SO  VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XNR  Q   SON VSS VSS sg13_lv_nmos w=0.80u l=0.13u
* hold latch: forward inverter at minimum size, back inverter 0.3u/0.3u (about a quarter of
* the set and reset devices' current), still a static drive on Q between reads
XL1N QB  Q   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XL1P QB  Q   VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XL2N Q   QB  VSS VSS sg13_lv_nmos w=0.30u l=0.30u
XL2P Q   QB  VDD VDD sg13_lv_pmos w=0.30u l=0.30u
.ends katmar_dout
