* katmar_ctrl: self-timed cycle control
.subckt katmar_ctrl CLK CE WE RDONE PRE_B WLEN RWL SAE WPULSE VDD VSS
* register clock-to-Q copy
XCK1N CLKB CLK  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XCK1P CLKB CLK  VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XCK2N CLKI CLKB VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XCK2P CLKI CLKB VDD VDD sg13_lv_pmos w=0.80u l=0.13u
* master held: MB = 0
XMIN  MB VDD VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMIP  MB VDD VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XT3N  MB CLKI S VSS sg13_lv_nmos w=0.60u l=0.13u
XT3P  MB CLKB S VDD sg13_lv_pmos w=0.60u l=0.13u
* S preset: minimum, yields to TG3
* TG4 held off: live, it fought this PMOS (S stuck at 0.4 V,
* fs_hot, -40 C, mismatch).
XSRP  S CLKI VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XSIN  SB S VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XSIP  SB S VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XSFN  SF SB VSS VSS sg13_lv_nmos w=0.15u l=0.26u
XSFP  SF SB VDD VDD sg13_lv_pmos w=0.15u l=0.26u
XT4N  SF VSS S VSS sg13_lv_nmos w=0.15u l=0.13u
XT4P  SF VDD S VDD sg13_lv_pmos w=0.15u l=0.13u
XQN   DQ SB VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XQP   DQ SB VDD VDD sg13_lv_pmos w=2.00u l=0.13u
* DQ load: as an address Q
XLQ1N VSS DQ VSS VSS sg13_lv_nmos w=1.90u l=0.13u
XLQ1P VDD DQ VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XCDQ  DQ VSS cparasitic c=3f
* complement inverter copy, 2x
XIN   DQN DQ VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XIP   DQN DQ VDD VDD sg13_lv_pmos w=2.00u l=0.13u
* START_N: NAND4, ~35 fF; ends as soon as ACTB has fallen, ahead of RDONE
* (the lead), so it never fights the read end; DONE_B stops a restart.
* ACTB second: its end does not recharge the lower nodes; 5u: the 4-stack
* at 3u cost 29 ps of CLK to WLEN
XSTN1 START_N DQN STM0 VSS sg13_lv_nmos w=5.00u l=0.13u
XSTN4 STM0 ACTB STM1 VSS sg13_lv_nmos w=5.00u l=0.13u
XSTN2 STM1 CE STM2 VSS sg13_lv_nmos w=5.00u l=0.13u
XSTN3 STM2 DONE_B VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XSTP1 START_N DQN VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XSTP2 START_N CE VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XSTP3 START_N DONE_B VDD VDD sg13_lv_pmos w=4.00u l=0.13u
* the end: 4u (2u: 3 ps ahead of RDONE at tt)
XSTP4 START_N ACTB VDD VDD sg13_lv_pmos w=4.00u l=0.13u
* START_N's end: ACT set in the pulse, so ACTB falls ahead of RDONE
* (ACT's 1u set PMOS took 175 ps at tt)
XAC3P ACT START_N VDD VDD sg13_lv_pmos w=3.00u l=0.13u
* STARTP_N: PRE_B's copy, ~25 fF
XSPN1 STARTP_N DQN SPM1 VSS sg13_lv_nmos w=3.20u l=0.13u
XSPN2 SPM1 CE SPM2 VSS sg13_lv_nmos w=3.20u l=0.13u
XSPN3 SPM2 DONE_B VSS VSS sg13_lv_nmos w=3.20u l=0.13u
XSPP1 STARTP_N DQN VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XSPP2 STARTP_N CE VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XSPP3 STARTP_N DONE_B VDD VDD sg13_lv_pmos w=3.00u l=0.13u
* cycle latch: ACTB drives 8 gates
* power-up: ACT wakes low, ACTB high (CLK low, START_N and END_N high)
XAC1N ACT START_N ACM1 VSS sg13_lv_nmos w=0.80u l=0.13u
XAC2N ACM1 ACTB VSS VSS sg13_lv_nmos w=0.80u l=0.13u
* sets ACT at START
XAC1P ACT START_N VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* hold only: weak, so ACT wakes low
XAC2P ACT ACTB VDD VDD sg13_lv_pmos w=0.15u l=0.50u
XAB1N ACTB ACT ABM1 VSS sg13_lv_nmos w=2.00u l=0.13u
XAB2N ABM1 END_N VSS VSS sg13_lv_nmos w=2.00u l=0.13u
* strong: ACTB wakes high
XAB1P ACTB ACT VDD VDD sg13_lv_pmos w=3.00u l=0.13u
* ends the cycle: ACTB drives ~25 fF
XAB2P ACTB END_N VDD VDD sg13_lv_pmos w=4.00u l=0.13u
* ramp skew: ACTB rides VDD, ACT held to VSS (gate caps, ~6 fF each)
XCAB  VDD ACTB VDD VDD sg13_lv_pmos w=1.00u l=0.50u
XCA   VSS ACT VSS VSS sg13_lv_nmos w=1.00u l=0.50u
* WEB: WE settles long before START_N
XWEN  WEB WE VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XWEP  WEB WE VDD VDD sg13_lv_pmos w=1.20u l=0.13u
* WLEN: 35 fF, sets CLK-to-WLEN
* START_N is a pulse that ends before RDONE can rise; ACTB then holds.
XWL1P WLEN START_N VDD VDD sg13_lv_pmos w=5.00u l=0.13u
XWL1N WLEN START_N WLM1 VSS sg13_lv_nmos w=2.00u l=0.13u
XWL2N WLM1 ACTB VSS VSS sg13_lv_nmos w=2.00u l=0.13u
* hold: RDONE cuts it in a read
XWL2P WLH RDONE VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XWL4P WLH WEB VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XWL3P WLEN ACTB WLH VDD sg13_lv_pmos w=2.00u l=0.13u
* read end: one gate from RDONE
XWL3N WLEN RDONE WLM2 VSS sg13_lv_nmos w=4.00u l=0.13u
XWL4N WLM2 WEB VSS VSS sg13_lv_nmos w=4.00u l=0.13u
* RWL: as WLEN in a read, ends on RDONE alone; idle in a write
* pull-ups through RWV: 8u and 24u in series keep RWL's rise as with 5u
XRW4P RWV WE VDD VDD sg13_lv_pmos w=24.00u l=0.13u
XRW1P RWL START_N RWV VDD sg13_lv_pmos w=8.00u l=0.13u
XRW1N RWL START_N RWM1 VSS sg13_lv_nmos w=2.00u l=0.13u
XRW2N RWM1 ACTB VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XRW2P RWH RDONE RWV VDD sg13_lv_pmos w=2.00u l=0.13u
XRW3P RWL ACTB RWH VDD sg13_lv_pmos w=2.00u l=0.13u
XRW3N RWL RDONE VSS VSS sg13_lv_nmos w=2.00u l=0.13u
* holds RWL low in a write
XRW4N RWL WE VSS VSS sg13_lv_nmos w=0.60u l=0.13u
* done latch: set once ACT is, ends START_N
* power-up: DONE wakes high, DONE_B low, so START_N stays high until
* the copy's DQN is low and then the latch clears to idle.
XDN1N DONE ACTB DNM1 VSS sg13_lv_nmos w=0.30u l=0.13u
XDN2N DNM1 DONE_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* strong: DONE wakes high, ends START_N
XDN1P DONE ACTB VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XDN2P DONE DONE_B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XDB1N DONE_B DQN DBM1 VSS sg13_lv_nmos w=1.20u l=0.13u
XDB2N DBM1 DONE VSS VSS sg13_lv_nmos w=1.20u l=0.13u
* weak: DONE_B clears while CLK is low
XDB1P DONE_B DQN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XDB2P DONE_B DONE VDD VDD sg13_lv_pmos w=0.15u l=0.26u
* WPULSE = WLEN and WE: leads WL15 by two gates
XWP1N WPB WLEN WPM1 VSS sg13_lv_nmos w=1.20u l=0.13u
XWP2N WPM1 WE VSS VSS sg13_lv_nmos w=1.20u l=0.13u
XWP1P WPB WLEN VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XWP2P WPB WE VDD VDD sg13_lv_pmos w=0.80u l=0.13u
* ~45 fF
XWPDN WPULSE WPB VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XWPDP WPULSE WPB VDD VDD sg13_lv_pmos w=4.00u l=0.13u
XCWP  WPULSE VSS cparasitic c=8f
* write end: WPULSE delayed by a cell-like stack (tracks the flip)
XW1N1 W1 WPULSE W1M VSS sg13_lv_nmos w=0.15u l=0.13u
XW1N2 W1M WPULSE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XW1P  W1 WPULSE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW2N  WDONE W1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XW2P  WDONE W1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* precharge end delay: > WLEN-to-WL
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
* PRE_B: ~45 fF, leads WLEN
XPB1P PRE_B STARTP_N VDD VDD sg13_lv_pmos w=14.00u l=0.13u
XPB2P PRE_B ACTB VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XPB3P PRE_B ACTD_N VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XPB1N PRE_B ACTD_N PBM1 VSS sg13_lv_nmos w=2.40u l=0.13u
XPB2N PBM1 STARTP_N PBM2 VSS sg13_lv_nmos w=2.40u l=0.13u
XPB3N PBM2 ACTB VSS VSS sg13_lv_nmos w=2.40u l=0.13u
XCPB  PRE_B VSS cparasitic c=8f
* RDEN = read and CLK and (ACT or ACTD): set long before RDONE, falls with
* PRE_B or CLK; low at power-up, when RBL is still uncharged and RDONE high
XAX1N ACTX ACTB AXM1 VSS sg13_lv_nmos w=1.00u l=0.13u
XAX2N AXM1 ACTD_N VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XAX1P ACTX ACTB VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XAX2P ACTX ACTD_N VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* DQN settles first in a hot ramp, ACTD_N in a cold one
XRE1N RENN WEB REM1 VSS sg13_lv_nmos w=1.50u l=0.13u
XRE2N REM1 ACTX REM2 VSS sg13_lv_nmos w=1.50u l=0.13u
XRE3N REM2 DQN VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XRE1P RENN WEB VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRE2P RENN ACTX RENP VDD sg13_lv_pmos w=0.60u l=0.13u
XRE3P RENN DQN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* RDEN set by WLEN too: with the lead RDONE comes before ACTX
* (ACTX 295 ps after RWL at tt, RDONE 210 ps)
XRE4N REM1 WLEN REM2 VSS sg13_lv_nmos w=0.60u l=0.13u
XRE4P RENP WLEN VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XREIN RDEN RENN VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XREIP RDEN RENN VDD VDD sg13_lv_pmos w=2.00u l=0.13u
* SAE: 115 fF, two gates from RDONE
XSE1N SAEN RDONE SEM1 VSS sg13_lv_nmos w=6.00u l=0.13u
* foot 2x: RDEN settles early, so its width costs RDONE nothing
XSE2N SEM1 RDEN VSS VSS sg13_lv_nmos w=12.00u l=0.13u
* reset edge only
XSE1P SAEN RDONE VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XSE2P SAEN RDEN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* 17u: a wider driver slows SAEN more than it speeds SAE (22u to 34u tried)
XSDN  SAE SAEN VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XSDP  SAE SAEN VDD VDD sg13_lv_pmos w=17.00u l=0.13u
XCSAE SAE VSS cparasitic c=8f
* END_N: RDONE in a read or while CLK is low (DQ high), WDONE in a write
* DQ: at power-up RDONE is high (RBL uncharged), so the cycle ends
* whatever the WE register wakes in.
XEN1N END_N RDONE ENM1 VSS sg13_lv_nmos w=0.80u l=0.13u
XEN2N ENM1 WEB VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XEN4N ENM1 DQ VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XEN3N END_N WDONE VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XEN1P ENM RDONE VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XEN2P ENM WEB ENM2 VDD sg13_lv_pmos w=0.80u l=0.13u
XEN4P ENM2 DQ VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XEN3P END_N WDONE ENM VDD sg13_lv_pmos w=0.80u l=0.13u
.ends katmar_ctrl
