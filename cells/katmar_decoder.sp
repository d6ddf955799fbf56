* katmar_decoder: static NAND decoder
.subckt katmar_decoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
* replica copies a row: keep equal
* complements: ~4 fF
XIN0 A0B A0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XIP0 A0B A0 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XIN1 A1B A1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XIP1 A1B A1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XIN2 A2B A2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XIP2 A2B A2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XIN3 A3B A3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XIP3 A3B A3 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* WLEN wire, ~20 um
XCWLEN WLEN VSS cparasitic c=3f
* predecoder A: WLEN on top
* WLEN PMOS wide: the read end rides its fall
XPA0N1 NA0 WLEN NA0M1 VSS sg13_lv_nmos w=1.50u l=0.13u
XPA0N2 NA0M1 A1B NA0M2 VSS sg13_lv_nmos w=1.50u l=0.13u
XPA0N3 NA0M2 A0B VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XPA0P1 NA0 WLEN VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XPA0P2 NA0 A1B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPA0P3 NA0 A0B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPA1N1 NA1 WLEN NA1M1 VSS sg13_lv_nmos w=1.50u l=0.13u
XPA1N2 NA1M1 A1B NA1M2 VSS sg13_lv_nmos w=1.50u l=0.13u
XPA1N3 NA1M2 A0 VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XPA1P1 NA1 WLEN VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XPA1P2 NA1 A1B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPA1P3 NA1 A0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPA2N1 NA2 WLEN NA2M1 VSS sg13_lv_nmos w=1.50u l=0.13u
XPA2N2 NA2M1 A1 NA2M2 VSS sg13_lv_nmos w=1.50u l=0.13u
XPA2N3 NA2M2 A0B VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XPA2P1 NA2 WLEN VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XPA2P2 NA2 A1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPA2P3 NA2 A0B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPA3N1 NA3 WLEN NA3M1 VSS sg13_lv_nmos w=1.50u l=0.13u
XPA3N2 NA3M1 A1 NA3M2 VSS sg13_lv_nmos w=1.50u l=0.13u
XPA3N3 NA3M2 A0 VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XPA3P1 NA3 WLEN VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XPA3P2 NA3 A1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPA3P3 NA3 A0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* line drivers A: 18 fF rise; NMOS for the fall
XDA0N PA0 NA0 VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XDA0P PA0 NA0 VDD VDD sg13_lv_pmos w=3.00u l=0.13u
XCA0 PA0 VSS cparasitic c=6f
XDA1N PA1 NA1 VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XDA1P PA1 NA1 VDD VDD sg13_lv_pmos w=3.00u l=0.13u
XCA1 PA1 VSS cparasitic c=6f
XDA2N PA2 NA2 VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XDA2P PA2 NA2 VDD VDD sg13_lv_pmos w=3.00u l=0.13u
XCA2 PA2 VSS cparasitic c=6f
XDA3N PA3 NA3 VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XDA3P PA3 NA3 VDD VDD sg13_lv_pmos w=3.00u l=0.13u
XCA3 PA3 VSS cparasitic c=6f
* predecoder B, same
XPB0N1 NB0 WLEN NB0M1 VSS sg13_lv_nmos w=1.50u l=0.13u
XPB0N2 NB0M1 A3B NB0M2 VSS sg13_lv_nmos w=1.50u l=0.13u
XPB0N3 NB0M2 A2B VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XPB0P1 NB0 WLEN VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XPB0P2 NB0 A3B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPB0P3 NB0 A2B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPB1N1 NB1 WLEN NB1M1 VSS sg13_lv_nmos w=1.50u l=0.13u
XPB1N2 NB1M1 A3B NB1M2 VSS sg13_lv_nmos w=1.50u l=0.13u
XPB1N3 NB1M2 A2 VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XPB1P1 NB1 WLEN VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XPB1P2 NB1 A3B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPB1P3 NB1 A2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPB2N1 NB2 WLEN NB2M1 VSS sg13_lv_nmos w=1.50u l=0.13u
XPB2N2 NB2M1 A3 NB2M2 VSS sg13_lv_nmos w=1.50u l=0.13u
XPB2N3 NB2M2 A2B VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XPB2P1 NB2 WLEN VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XPB2P2 NB2 A3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPB2P3 NB2 A2B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPB3N1 NB3 WLEN NB3M1 VSS sg13_lv_nmos w=1.50u l=0.13u
XPB3N2 NB3M1 A3 NB3M2 VSS sg13_lv_nmos w=1.50u l=0.13u
XPB3N3 NB3M2 A2 VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XPB3P1 NB3 WLEN VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XPB3P2 NB3 A3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPB3P3 NB3 A2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* line drivers B, same
XDB0N PB0 NB0 VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XDB0P PB0 NB0 VDD VDD sg13_lv_pmos w=3.00u l=0.13u
XCB0 PB0 VSS cparasitic c=6f
XDB1N PB1 NB1 VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XDB1P PB1 NB1 VDD VDD sg13_lv_pmos w=3.00u l=0.13u
XCB1 PB1 VSS cparasitic c=6f
XDB2N PB2 NB2 VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XDB2P PB2 NB2 VDD VDD sg13_lv_pmos w=3.00u l=0.13u
XCB2 PB2 VSS cparasitic c=6f
XDB3N PB3 NB3 VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XDB3P PB3 NB3 VDD VDD sg13_lv_pmos w=3.00u l=0.13u
XCB3 PB3 VSS cparasitic c=6f
* rows: WL driver, 17 fF; fall devices wide for the read end
XR0N1 WB0 PA0 WB0M VSS sg13_lv_nmos w=2.50u l=0.13u
XR0N2 WB0M PB0 VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XR0P1 WB0 PA0 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XR0P2 WB0 PB0 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW0N WL0 WB0 VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XW0P WL0 WB0 VDD VDD sg13_lv_pmos w=6.00u l=0.13u
XR1N1 WB1 PA1 WB1M VSS sg13_lv_nmos w=2.50u l=0.13u
XR1N2 WB1M PB0 VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XR1P1 WB1 PA1 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XR1P2 WB1 PB0 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW1N WL1 WB1 VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XW1P WL1 WB1 VDD VDD sg13_lv_pmos w=6.00u l=0.13u
XR2N1 WB2 PA2 WB2M VSS sg13_lv_nmos w=2.50u l=0.13u
XR2N2 WB2M PB0 VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XR2P1 WB2 PA2 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XR2P2 WB2 PB0 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW2N WL2 WB2 VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XW2P WL2 WB2 VDD VDD sg13_lv_pmos w=6.00u l=0.13u
XR3N1 WB3 PA3 WB3M VSS sg13_lv_nmos w=2.50u l=0.13u
XR3N2 WB3M PB0 VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XR3P1 WB3 PA3 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XR3P2 WB3 PB0 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW3N WL3 WB3 VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XW3P WL3 WB3 VDD VDD sg13_lv_pmos w=6.00u l=0.13u
XR4N1 WB4 PA0 WB4M VSS sg13_lv_nmos w=2.50u l=0.13u
XR4N2 WB4M PB1 VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XR4P1 WB4 PA0 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XR4P2 WB4 PB1 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW4N WL4 WB4 VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XW4P WL4 WB4 VDD VDD sg13_lv_pmos w=6.00u l=0.13u
XR5N1 WB5 PA1 WB5M VSS sg13_lv_nmos w=2.50u l=0.13u
XR5N2 WB5M PB1 VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XR5P1 WB5 PA1 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XR5P2 WB5 PB1 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW5N WL5 WB5 VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XW5P WL5 WB5 VDD VDD sg13_lv_pmos w=6.00u l=0.13u
XR6N1 WB6 PA2 WB6M VSS sg13_lv_nmos w=2.50u l=0.13u
XR6N2 WB6M PB1 VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XR6P1 WB6 PA2 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XR6P2 WB6 PB1 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW6N WL6 WB6 VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XW6P WL6 WB6 VDD VDD sg13_lv_pmos w=6.00u l=0.13u
XR7N1 WB7 PA3 WB7M VSS sg13_lv_nmos w=2.50u l=0.13u
XR7N2 WB7M PB1 VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XR7P1 WB7 PA3 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XR7P2 WB7 PB1 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW7N WL7 WB7 VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XW7P WL7 WB7 VDD VDD sg13_lv_pmos w=6.00u l=0.13u
XR8N1 WB8 PA0 WB8M VSS sg13_lv_nmos w=2.50u l=0.13u
XR8N2 WB8M PB2 VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XR8P1 WB8 PA0 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XR8P2 WB8 PB2 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW8N WL8 WB8 VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XW8P WL8 WB8 VDD VDD sg13_lv_pmos w=6.00u l=0.13u
XR9N1 WB9 PA1 WB9M VSS sg13_lv_nmos w=2.50u l=0.13u
XR9N2 WB9M PB2 VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XR9P1 WB9 PA1 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XR9P2 WB9 PB2 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW9N WL9 WB9 VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XW9P WL9 WB9 VDD VDD sg13_lv_pmos w=6.00u l=0.13u
XR10N1 WB10 PA2 WB10M VSS sg13_lv_nmos w=2.50u l=0.13u
XR10N2 WB10M PB2 VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XR10P1 WB10 PA2 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XR10P2 WB10 PB2 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW10N WL10 WB10 VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XW10P WL10 WB10 VDD VDD sg13_lv_pmos w=6.00u l=0.13u
XR11N1 WB11 PA3 WB11M VSS sg13_lv_nmos w=2.50u l=0.13u
XR11N2 WB11M PB2 VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XR11P1 WB11 PA3 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XR11P2 WB11 PB2 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW11N WL11 WB11 VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XW11P WL11 WB11 VDD VDD sg13_lv_pmos w=6.00u l=0.13u
XR12N1 WB12 PA0 WB12M VSS sg13_lv_nmos w=2.50u l=0.13u
XR12N2 WB12M PB3 VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XR12P1 WB12 PA0 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XR12P2 WB12 PB3 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW12N WL12 WB12 VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XW12P WL12 WB12 VDD VDD sg13_lv_pmos w=6.00u l=0.13u
XR13N1 WB13 PA1 WB13M VSS sg13_lv_nmos w=2.50u l=0.13u
XR13N2 WB13M PB3 VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XR13P1 WB13 PA1 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XR13P2 WB13 PB3 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW13N WL13 WB13 VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XW13P WL13 WB13 VDD VDD sg13_lv_pmos w=6.00u l=0.13u
XR14N1 WB14 PA2 WB14M VSS sg13_lv_nmos w=2.50u l=0.13u
XR14N2 WB14M PB3 VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XR14P1 WB14 PA2 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XR14P2 WB14 PB3 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW14N WL14 WB14 VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XW14P WL14 WB14 VDD VDD sg13_lv_pmos w=6.00u l=0.13u
XR15N1 WB15 PA3 WB15M VSS sg13_lv_nmos w=2.50u l=0.13u
XR15N2 WB15M PB3 VSS VSS sg13_lv_nmos w=2.50u l=0.13u
XR15P1 WB15 PA3 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XR15P2 WB15 PB3 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW15N WL15 WB15 VSS VSS sg13_lv_nmos w=5.00u l=0.13u
XW15P WL15 WB15 VDD VDD sg13_lv_pmos w=6.00u l=0.13u
.ends katmar_decoder
