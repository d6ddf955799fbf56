* katmar_ctrl: self-timed control of one cycle.
* Start: a copy of the register's slow clock-to-Q path (katmar_reg's clock inverters, TG3 passing
* a 0, the slave and output inverters: a register whose Q falls, the later of its two edges),
* with the slave node set high while CLK is low, makes DQ, which falls one register delay after
* CLK rises; a copy of the decoder's complement inverter (scaled with its load, so the same
* fan-out) makes DQN, which rises when the slowest address literal is settled at the predecoder
* inputs. WLEN rises two gates after DQN; that is the margin that keeps a row from opening on the
* old address (design review DR-11), printed by the decoder bench as addr_wlen_min_ps.
* START_N = NAND3(DQN, CE, DONE_B). The cycle latch is a NAND SR latch: ACT = NAND(START_N, ACTB),
* ACTB = NAND(ACT, END_N); WLEN and RWL are two more NAND2 of the same two inputs, sized as
* drivers, so WLEN = RWL = ACT: they rise two gates after DQN and together.
* DONE latch: DONE = NAND(END_N, DONE_B), DONE_B = NAND(DQN, DONE); set by the end of the cycle,
* cleared only by DQN low (CLK low). While CLK stays high after a cycle, DONE_B = 0 holds START_N
* high, so a CLK that stays high never restarts a cycle.
* PRE_B = ACT OR ACTD as one NAND3(STARTP_N, ACTB, ACTD_N) driver, STARTP_N being a second NAND3
* of START_N's inputs (so PRE_B's wide pull-up does not load START_N): it rises two gates after
* DQN as WLEN does, with a relatively stronger pull-up, so it leads WLEN, and four gates before
* any WL. ACTD_N is ACT
* through a loaded delay chain longer than WLEN -> predecode -> row NAND2 -> WL driver, so PRE_B
* falls only once every WL (and WPULSE, two gates after ACT) is low.
* WPULSE = ACT & WE (NAND2 and driver). SAE = RDONE & RDEN, RDEN = ~WE & PRE_B: reads only, and
* SAE falls just after PRE_B. END_N = ~RDONE: RDONE ends the cycle through the DONE latch.
* PRE_B, SAE and WPULSE run across the 16 columns (~51 um): each carries an 8 fF wire estimate here.
* Power-up: with CLK low DQN is low, so START_N = 1 and nothing can start; a cycle latch that
* wakes set runs the replica, RDONE rises and resets it; RBL then precharges and RDONE, SAE fall.
* Ports: CLK CE WE RDONE PRE_B WLEN RWL SAE WPULSE VDD VSS
.subckt katmar_ctrl CLK CE WE RDONE PRE_B WLEN RWL SAE WPULSE VDD VSS
* ---- copy of katmar_reg's clock-to-Q path (same sizes as there), for a Q that falls
XCK1N CLKB CLK  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XCK1P CLKB CLK  VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XCK2N CLKI CLKB VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XCK2P CLKI CLKB VDD VDD sg13_lv_pmos w=0.80u l=0.13u
* master forward inverter with its input held high: MB = 0, as a register that captured a 0
XMIN  MB VDD VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMIP  MB VDD VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XT3N  MB CLKI S VSS sg13_lv_nmos w=0.60u l=0.13u
XT3P  MB CLKB S VDD sg13_lv_pmos w=0.60u l=0.13u
* slave node set high while CLK is low (minimum width: it lets go as CLKI rises, as TG3's NMOS
* opens, and only slows the copy a little, the safe side). S is driven in both phases (TG3 while
* CLK is high, this PMOS while it is low), so the copy needs no feedback: TG4 below is held off
* and stays only as S's junction load. A live TG4 fought this PMOS while CLK was low, and at
* fs_hot, -40 C, with mismatch the NMOS side won (S stuck at 0.4 V, no cycle after the first).
XSRP  S CLKI VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XSIN  SB S VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XSIP  SB S VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XSFN  SF SB VSS VSS sg13_lv_nmos w=0.15u l=0.26u
XSFP  SF SB VDD VDD sg13_lv_pmos w=0.15u l=0.26u
XT4N  SF VSS S VSS sg13_lv_nmos w=0.15u l=0.13u
XT4P  SF VDD S VDD sg13_lv_pmos w=0.15u l=0.13u
XQN   DQ SB VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XQP   DQ SB VDD VDD sg13_lv_pmos w=2.00u l=0.13u
* DQ load as an address Q: two NAND3 literal inputs and the complement inverter (4.2 + 1.5 um of
* gate) and ~20 um of wire (3 fF); the scaled inverter below stands for 3.0 um of it, these
* gate-only devices for the other 2.7 um
XLQ1N VSS DQ VSS VSS sg13_lv_nmos w=1.90u l=0.13u
XLQ1P VDD DQ VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XCDQ  DQ VSS cparasitic c=3f
* copy of the decoder's complement inverter (0.5u/1.0u into two NAND3 literal inputs, 4.2 um),
* scaled by 2 with its load: DQN drives START_N's and STARTP_N's DQN inputs (4.2 + 4.0 um), so
* its fan-out and delay are the real one's
XIN   DQN DQ VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XIP   DQN DQ VDD VDD sg13_lv_pmos w=2.00u l=0.13u
* ---- start gate START_N = NAND3(DQN, CE, DONE_B); DQN comes last, at the top of the stack.
* START_N drives the latch and the WLEN and RWL drivers: ~25 fF; its NMOS are 3.0u (DQN input
* 3.0 + 1.2 = 4.2 um)
XSTN1 START_N DQN STM1 VSS sg13_lv_nmos w=3.00u l=0.13u
XSTN2 STM1 CE STM2 VSS sg13_lv_nmos w=3.00u l=0.13u
XSTN3 STM2 DONE_B VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XSTP1 START_N DQN VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XSTP2 START_N CE VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XSTP3 START_N DONE_B VDD VDD sg13_lv_pmos w=1.20u l=0.13u
* STARTP_N: the same NAND3 again, for PRE_B's START_N inputs only (16.4 um, ~25 fF), so that
* START_N is not slowed by them
XSPN1 STARTP_N DQN SPM1 VSS sg13_lv_nmos w=3.20u l=0.13u
XSPN2 SPM1 CE SPM2 VSS sg13_lv_nmos w=3.20u l=0.13u
XSPN3 SPM2 DONE_B VSS VSS sg13_lv_nmos w=3.20u l=0.13u
XSPP1 STARTP_N DQN VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XSPP2 STARTP_N CE VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XSPP3 STARTP_N DONE_B VDD VDD sg13_lv_pmos w=0.80u l=0.13u
* ---- cycle latch: ACT = NAND(START_N, ACTB) (small), ACTB = NAND(ACT, END_N) (drives 5 gates)
XAC1N ACT START_N ACM1 VSS sg13_lv_nmos w=0.40u l=0.13u
XAC2N ACM1 ACTB VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XAC1P ACT START_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XAC2P ACT ACTB VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XAB1N ACTB ACT ABM1 VSS sg13_lv_nmos w=1.00u l=0.13u
XAB2N ABM1 END_N VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XAB1P ACTB ACT VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XAB2P ACTB END_N VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* WLEN driver = NAND(START_N, ACTB): eight NAND3 inputs (8 x 2.1 um) and 3 fF of wire, ~28 fF;
* its START_N pull-up (5.0u) sets CLK to WLEN; PRE_B's (14u into ~45 fF, from STARTP_N) is
* relatively stronger, so PRE_B still rises first
XWL1N WLEN START_N WLM1 VSS sg13_lv_nmos w=2.00u l=0.13u
XWL2N WLM1 ACTB VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XWL1P WLEN START_N VDD VDD sg13_lv_pmos w=5.00u l=0.13u
XWL2P WLEN ACTB VDD VDD sg13_lv_pmos w=2.00u l=0.13u
* RWL driver: the same gate into the replica's copy of that load, so RWL tracks WLEN
XRW1N RWL START_N RWM1 VSS sg13_lv_nmos w=2.00u l=0.13u
XRW2N RWM1 ACTB VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XRW1P RWL START_N VDD VDD sg13_lv_pmos w=5.00u l=0.13u
XRW2P RWL ACTB VDD VDD sg13_lv_pmos w=2.00u l=0.13u
* ---- done latch: small, not on a timed edge except DONE_B's fall at the end of the cycle
XDN1N DONE END_N DNM1 VSS sg13_lv_nmos w=0.40u l=0.13u
XDN2N DNM1 DONE_B VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XDN1P DONE END_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XDN2P DONE DONE_B VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XDB1N DONE_B DQN DBM1 VSS sg13_lv_nmos w=0.80u l=0.13u
XDB2N DBM1 DONE VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XDB1P DONE_B DQN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XDB2P DONE_B DONE VDD VDD sg13_lv_pmos w=0.40u l=0.13u
* ---- write pulse: WPULSE = ACT & WE; 16 write drivers' WPULSE inverters (0.5u/1.0u each, 24 um
* of gate, ~36 fF) and 51 um of wire (8 fF, below): ~45 fF, driver wn=1.5u wp=3.0u
XWP1N WPB ACT WPM1 VSS sg13_lv_nmos w=0.80u l=0.13u
XWP2N WPM1 WE VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XWP1P WPB ACT VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XWP2P WPB WE VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XWPDN WPULSE WPB VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XWPDP WPULSE WPB VDD VDD sg13_lv_pmos w=3.00u l=0.13u
XCWP  WPULSE VSS cparasitic c=8f
* ---- precharge end delay: ACT through seven inverters to ACTD_N; the first three have long L
* and a dummy gate pair each (fan-out about 3), longer than the four loaded gates from WLEN to WL
XY1N  Y1 ACT VSS VSS sg13_lv_nmos w=0.30u l=0.26u
XY1P  Y1 ACT VDD VDD sg13_lv_pmos w=0.60u l=0.26u
XY2N  Y2 Y1 VSS VSS sg13_lv_nmos w=0.30u l=0.26u
XY2P  Y2 Y1 VDD VDD sg13_lv_pmos w=0.60u l=0.26u
XY3N  Y3 Y2 VSS VSS sg13_lv_nmos w=0.30u l=0.26u
XY3P  Y3 Y2 VDD VDD sg13_lv_pmos w=0.60u l=0.26u
XY4N  Y4 Y3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XY4P  Y4 Y3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XY5N  Y5 Y4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XY5P  Y5 Y4 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XY6N  Y6 Y5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XY6P  Y6 Y5 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XY7N  ACTD_N Y6 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XY7P  ACTD_N Y6 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XYL1N VSS Y1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XYL1P VDD Y1 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XYL2N VSS Y2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XYL2P VDD Y2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XYL3N VSS Y3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XYL3P VDD Y3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
* ---- PRE_B = NAND3(STARTP_N, ACTB, ACTD_N), the driver itself: 17 precharge cells' gates
* (17 x 1.3 um PMOS) and 51 um of wire (8 fF, below), ~45 fF. STARTP_N's pull-up is the widest
* (it leads WLEN); the NMOS stack turns precharge on at the end of the cycle
XPB1P PRE_B STARTP_N VDD VDD sg13_lv_pmos w=14.00u l=0.13u
XPB2P PRE_B ACTB VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XPB3P PRE_B ACTD_N VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XPB1N PRE_B ACTD_N PBM1 VSS sg13_lv_nmos w=2.40u l=0.13u
XPB2N PBM1 STARTP_N PBM2 VSS sg13_lv_nmos w=2.40u l=0.13u
XPB3N PBM2 ACTB VSS VSS sg13_lv_nmos w=2.40u l=0.13u
XCPB  PRE_B VSS cparasitic c=8f
* ---- read enable RDEN = ~WE & PRE_B (settles long before RDONE, not timed)
XWEN  WEB WE VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XWEP  WEB WE VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRE1N RENN WEB REM1 VSS sg13_lv_nmos w=0.40u l=0.13u
XRE2N REM1 PRE_B VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRE1P RENN WEB VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRE2P RENN PRE_B VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XREIN RDEN RENN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XREIP RDEN RENN VDD VDD sg13_lv_pmos w=1.20u l=0.13u
* ---- sense enable SAE = RDONE & RDEN: NAND2 (RDONE on top, it comes last) and a driver for 16
* SAs (5.1 um of gate each: isolation 1.0, tail 2.0, NANDs 2.1; ~105 fF) and 51 um of wire (8 fF,
* below), ~115 fF. RDONE to SAE is t_det, which adds to the bit-line split and the access time
* at every code, so the rise is sized for speed: driver PMOS 18u (fan-out ~5.5 on its 22 um
* input), NMOS 4u (the fall is not timed); NAND2 NMOS 4.0u, its PMOS only restore SAEN
XSE1N SAEN RDONE SEM1 VSS sg13_lv_nmos w=4.00u l=0.13u
XSE2N SEM1 RDEN VSS VSS sg13_lv_nmos w=4.00u l=0.13u
XSE1P SAEN RDONE VDD VDD sg13_lv_pmos w=1.50u l=0.13u
XSE2P SAEN RDEN VDD VDD sg13_lv_pmos w=1.50u l=0.13u
XSDN  SAE SAEN VSS VSS sg13_lv_nmos w=4.00u l=0.13u
XSDP  SAE SAEN VDD VDD sg13_lv_pmos w=18.00u l=0.13u
XCSAE SAE VSS cparasitic c=8f
* ---- end of cycle: END_N = ~RDONE
XENDN END_N RDONE VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XENDP END_N RDONE VDD VDD sg13_lv_pmos w=0.80u l=0.13u
.ends katmar_ctrl
