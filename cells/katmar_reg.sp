* katmar_reg: static flip-flop
.subckt katmar_reg D CLK Q VDD VSS
* polarity: MB = S = D
* clock inverter: light CLK load
XCK1N CLKB CLK  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XCK1P CLKB CLK  VDD VDD sg13_lv_pmos w=0.80u l=0.13u
* CLKI: four TG gates
XCK2N CLKI CLKB VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XCK2P CLKI CLKB VDD VDD sg13_lv_pmos w=0.80u l=0.13u
* input inverter: isolates D
XDIN  DB D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XDIP  DB D VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* TG1: one gate load
XT1N  DB CLKB M VSS sg13_lv_nmos w=0.30u l=0.13u
XT1P  DB CLKI M VDD sg13_lv_pmos w=0.30u l=0.13u
* master inverter: drives TG3
XMIN  MB M VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMIP  MB M VDD VDD sg13_lv_pmos w=1.20u l=0.13u
* master feedback: weak
XMFN  MF MB VSS VSS sg13_lv_nmos w=0.15u l=0.26u
XMFP  MF MB VDD VDD sg13_lv_pmos w=0.15u l=0.26u
* TG2: master feedback
XT2N  MF CLKI M VSS sg13_lv_nmos w=0.15u l=0.13u
XT2P  MF CLKB M VDD sg13_lv_pmos w=0.15u l=0.13u
* TG3: sets clock-to-Q
XT3N  MB CLKI S VSS sg13_lv_nmos w=0.60u l=0.13u
XT3P  MB CLKB S VDD sg13_lv_pmos w=0.60u l=0.13u
* slave inverter: fan-out 2
XSIN  SB S VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XSIP  SB S VDD VDD sg13_lv_pmos w=1.20u l=0.13u
* slave feedback: weak
XSFN  SF SB VSS VSS sg13_lv_nmos w=0.15u l=0.26u
XSFP  SF SB VDD VDD sg13_lv_pmos w=0.15u l=0.26u
* TG4: slave feedback
XT4N  SF CLKB S VSS sg13_lv_nmos w=0.15u l=0.13u
XT4P  SF CLKI S VDD sg13_lv_pmos w=0.15u l=0.13u
* power-up state, Q = 0, off the CLK-to-Q path: ~9 fF holds SF, and S through TG4,
* low, ~2 fF lifts SB with VDD (22 alike decided together in a cold ramp)
XPUS  VSS SF VSS VSS sg13_lv_nmos w=1.00u l=1.00u
XPSB  VDD SB VDD VDD sg13_lv_pmos w=0.50u l=0.50u
* output: 11 fF, fan-out 4
XQN   Q SB VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XQP   Q SB VDD VDD sg13_lv_pmos w=2.00u l=0.13u
.ends katmar_reg
