* katmar_reg: rising-edge static master-slave register, transmission-gate type.
* The master is transparent while CLK is low and closes at CLK rise; the slave opens at CLK
* rise and shows the captured D on Q. Both latches hold through clocked feedback, so the
* register is fully static (no refresh, no minimum clock rate). Local clock inverters make
* CLKB and CLKI, so the register loads CLK with one small inverter only. No reset port.
* Internal polarity: DB = ~D, M = ~D, MB = D, S = D, SB = ~D, Q = D.
* Ports: D CLK Q VDD VSS
.subckt katmar_reg D CLK Q VDD VSS
* local clock: one small inverter on CLK (1.2 um, light load on the clock net), a second one
* makes CLKI; CLKB drives 2.4 um (CLKI inverter and TG gates), fan-out 2
XCK1N CLKB CLK  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XCK1P CLKB CLK  VDD VDD sg13_lv_pmos w=0.80u l=0.13u
* CLKI drives four TG gates and the other clock inverter: a little wider
XCK2N CLKI CLKB VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XCK2P CLKI CLKB VDD VDD sg13_lv_pmos w=0.80u l=0.13u
* input inverter: isolates D from the master node, so a bench buffer never fights the feedback
XDIN  DB D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XDIP  DB D VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* TG1, master input, on while CLK is low: minimum-ish, it drives one inverter gate
XT1N  DB CLKB M VSS sg13_lv_nmos w=0.30u l=0.13u
XT1P  DB CLKI M VDD sg13_lv_pmos w=0.30u l=0.13u
* master forward inverter: drives TG3 into the slave node (S carries the slave inverter, 1.8 um)
* and the feedback inverter
XMIN  MB M VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMIP  MB M VDD VDD sg13_lv_pmos w=1.20u l=0.13u
* master feedback inverter: minimum width, longer L, so that TG1 overrides it at once
XMFN  MF MB VSS VSS sg13_lv_nmos w=0.15u l=0.26u
XMFP  MF MB VDD VDD sg13_lv_pmos w=0.15u l=0.26u
* TG2, master feedback, on while CLK is high
XT2N  MF CLKI M VSS sg13_lv_nmos w=0.15u l=0.13u
XT2P  MF CLKB M VDD sg13_lv_pmos w=0.15u l=0.13u
* TG3, slave input, on while CLK is high: it sets clock-to-Q, so twice TG1
XT3N  MB CLKI S VSS sg13_lv_nmos w=0.60u l=0.13u
XT3P  MB CLKB S VDD sg13_lv_pmos w=0.60u l=0.13u
* slave forward inverter: drives the output inverter (3.0 um) and the feedback inverter, fan-out ~2
XSIN  SB S VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XSIP  SB S VDD VDD sg13_lv_pmos w=1.20u l=0.13u
* slave feedback inverter: minimum width, longer L (TG3 must override it)
XSFN  SF SB VSS VSS sg13_lv_nmos w=0.15u l=0.26u
XSFP  SF SB VDD VDD sg13_lv_pmos w=0.15u l=0.26u
* TG4, slave feedback, on while CLK is low
XT4N  SF CLKB S VSS sg13_lv_nmos w=0.15u l=0.13u
XT4P  SF CLKI S VDD sg13_lv_pmos w=0.15u l=0.13u
* output inverter: drives the decoder's predecode inputs (two NAND3 literal inputs, 4.2 um, one
* complement inverter, 1.5 um, and about 20 um of wire: ~11 fF) or a write driver's D or the
* control's CE/WE; 1.0u/2.0u (fan-out ~4) because an address Q is on the CLK-to-WLEN path
XQN   Q SB VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XQP   Q SB VDD VDD sg13_lv_pmos w=2.00u l=0.13u
.ends katmar_reg
