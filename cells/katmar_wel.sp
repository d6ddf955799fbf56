* katmar_wel: WE latch, transparent while CLK is low
.subckt katmar_wel WE CLK WEL VDD VSS
* CLKN: two TG gates
XCKN CLKN CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XCKP CLKN CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* TG: open while CLK is low; the pin drives it, so WE to WEL is three stages
XTN  WE CLKN X VSS sg13_lv_nmos w=0.60u l=0.13u
XTP  WE CLK  X VDD sg13_lv_pmos w=0.60u l=0.13u
* XB: fan-out 3
XAN  XB X VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XAP  XB X VDD VDD sg13_lv_pmos w=1.20u l=0.13u
* WEL: 16 clock gates and a 78 um line, ~45 fF
XDN  WEL XB VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XDP  WEL XB VDD VDD sg13_lv_pmos w=4.00u l=0.13u
* WEL wire: 78 um
XCW  WEL VSS cparasitic c=15f
* hold: weak, while CLK is high
XFN  XF XB VSS VSS sg13_lv_nmos w=0.15u l=0.26u
XFP  XF XB VDD VDD sg13_lv_pmos w=0.15u l=0.26u
XHN  XF CLK  X VSS sg13_lv_nmos w=0.15u l=0.13u
XHP  XF CLKN X VDD sg13_lv_pmos w=0.15u l=0.13u
.ends katmar_wel
