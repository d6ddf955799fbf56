Katmar array read: row 15 onto the 16 bitline pairs, idle sense amplifiers and write drivers
VDD VDD 0 {vdd}
VSS VSS 0 0

* sources: 100 ps edges into kit buffers
VPRE pre_i 0 PWL(0 0 0.2n 0 0.3n {vdd})
VWL wl_i 0 PWL(0 0 0.5n 0 0.6n {vdd})
* PRE_B: 48 precharge gates, ~21 um
XBPRE PRE_B pre_i VDD VSS sg13g2_buf_8
* WL15: buf_2, near the decoder's 1.5u/3u driver
XBWL15 WL15 wl_i VDD VSS sg13g2_buf_2
* idle wordlines held low
XBWL0 WL0 VSS VDD VSS sg13g2_buf_2
XBWL1 WL1 VSS VDD VSS sg13g2_buf_2
XBWL2 WL2 VSS VDD VSS sg13g2_buf_2
XBWL3 WL3 VSS VDD VSS sg13g2_buf_2
XBWL4 WL4 VSS VDD VSS sg13g2_buf_2
XBWL5 WL5 VSS VDD VSS sg13g2_buf_2
XBWL6 WL6 VSS VDD VSS sg13g2_buf_2
XBWL7 WL7 VSS VDD VSS sg13g2_buf_2
XBWL8 WL8 VSS VDD VSS sg13g2_buf_2
XBWL9 WL9 VSS VDD VSS sg13g2_buf_2
XBWL10 WL10 VSS VDD VSS sg13g2_buf_2
XBWL11 WL11 VSS VDD VSS sg13g2_buf_2
XBWL12 WL12 VSS VDD VSS sg13g2_buf_2
XBWL13 WL13 VSS VDD VSS sg13g2_buf_2
XBWL14 WL14 VSS VDD VSS sg13g2_buf_2
* idle column controls: SAE, WPULSE and data low
XBSAE SAE VSS VDD VSS sg13g2_buf_4
XBWP WPULSE VSS VDD VSS sg13g2_buf_2
XBD D VSS VDD VSS sg13g2_buf_2

XARR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B VDD VSS katmar_array

* column loads
XSA0 BL0 BLB0 SAE SO0 SOB0 VDD VSS katmar_sa
XSA1 BL1 BLB1 SAE SO1 SOB1 VDD VSS katmar_sa
XSA2 BL2 BLB2 SAE SO2 SOB2 VDD VSS katmar_sa
XSA3 BL3 BLB3 SAE SO3 SOB3 VDD VSS katmar_sa
XSA4 BL4 BLB4 SAE SO4 SOB4 VDD VSS katmar_sa
XSA5 BL5 BLB5 SAE SO5 SOB5 VDD VSS katmar_sa
XSA6 BL6 BLB6 SAE SO6 SOB6 VDD VSS katmar_sa
XSA7 BL7 BLB7 SAE SO7 SOB7 VDD VSS katmar_sa
XSA8 BL8 BLB8 SAE SO8 SOB8 VDD VSS katmar_sa
XSA9 BL9 BLB9 SAE SO9 SOB9 VDD VSS katmar_sa
XSA10 BL10 BLB10 SAE SO10 SOB10 VDD VSS katmar_sa
XSA11 BL11 BLB11 SAE SO11 SOB11 VDD VSS katmar_sa
XSA12 BL12 BLB12 SAE SO12 SOB12 VDD VSS katmar_sa
XSA13 BL13 BLB13 SAE SO13 SOB13 VDD VSS katmar_sa
XSA14 BL14 BLB14 SAE SO14 SOB14 VDD VSS katmar_sa
XSA15 BL15 BLB15 SAE SO15 SOB15 VDD VSS katmar_sa
XWD0 D WPULSE BL0 BLB0 VDD VSS katmar_wdrv
XWD1 D WPULSE BL1 BLB1 VDD VSS katmar_wdrv
XWD2 D WPULSE BL2 BLB2 VDD VSS katmar_wdrv
XWD3 D WPULSE BL3 BLB3 VDD VSS katmar_wdrv
XWD4 D WPULSE BL4 BLB4 VDD VSS katmar_wdrv
XWD5 D WPULSE BL5 BLB5 VDD VSS katmar_wdrv
XWD6 D WPULSE BL6 BLB6 VDD VSS katmar_wdrv
XWD7 D WPULSE BL7 BLB7 VDD VSS katmar_wdrv
XWD8 D WPULSE BL8 BLB8 VDD VSS katmar_wdrv
XWD9 D WPULSE BL9 BLB9 VDD VSS katmar_wdrv
XWD10 D WPULSE BL10 BLB10 VDD VSS katmar_wdrv
XWD11 D WPULSE BL11 BLB11 VDD VSS katmar_wdrv
XWD12 D WPULSE BL12 BLB12 VDD VSS katmar_wdrv
XWD13 D WPULSE BL13 BLB13 VDD VSS katmar_wdrv
XWD14 D WPULSE BL14 BLB14 VDD VSS katmar_wdrv
XWD15 D WPULSE BL15 BLB15 VDD VSS katmar_wdrv

* presets: row 15 alternating, rows 0-14 inverse (their leakage pulls the high line); flat names
.ic v(xarr.xc0_0_q)={vdd} v(xarr.xc0_0_qb)=0 v(xarr.xc0_1_q)=0 v(xarr.xc0_1_qb)={vdd} v(xarr.xc0_2_q)={vdd} v(xarr.xc0_2_qb)=0 v(xarr.xc0_3_q)=0 v(xarr.xc0_3_qb)={vdd}
+ v(xarr.xc0_4_q)={vdd} v(xarr.xc0_4_qb)=0 v(xarr.xc0_5_q)=0 v(xarr.xc0_5_qb)={vdd} v(xarr.xc0_6_q)={vdd} v(xarr.xc0_6_qb)=0 v(xarr.xc0_7_q)=0 v(xarr.xc0_7_qb)={vdd}
+ v(xarr.xc0_8_q)={vdd} v(xarr.xc0_8_qb)=0 v(xarr.xc0_9_q)=0 v(xarr.xc0_9_qb)={vdd} v(xarr.xc0_10_q)={vdd} v(xarr.xc0_10_qb)=0 v(xarr.xc0_11_q)=0 v(xarr.xc0_11_qb)={vdd}
+ v(xarr.xc0_12_q)={vdd} v(xarr.xc0_12_qb)=0 v(xarr.xc0_13_q)=0 v(xarr.xc0_13_qb)={vdd} v(xarr.xc0_14_q)={vdd} v(xarr.xc0_14_qb)=0 v(xarr.xc0_15_q)=0 v(xarr.xc0_15_qb)={vdd}
.ic v(xarr.xc1_0_q)={vdd} v(xarr.xc1_0_qb)=0 v(xarr.xc1_1_q)=0 v(xarr.xc1_1_qb)={vdd} v(xarr.xc1_2_q)={vdd} v(xarr.xc1_2_qb)=0 v(xarr.xc1_3_q)=0 v(xarr.xc1_3_qb)={vdd}
+ v(xarr.xc1_4_q)={vdd} v(xarr.xc1_4_qb)=0 v(xarr.xc1_5_q)=0 v(xarr.xc1_5_qb)={vdd} v(xarr.xc1_6_q)={vdd} v(xarr.xc1_6_qb)=0 v(xarr.xc1_7_q)=0 v(xarr.xc1_7_qb)={vdd}
+ v(xarr.xc1_8_q)={vdd} v(xarr.xc1_8_qb)=0 v(xarr.xc1_9_q)=0 v(xarr.xc1_9_qb)={vdd} v(xarr.xc1_10_q)={vdd} v(xarr.xc1_10_qb)=0 v(xarr.xc1_11_q)=0 v(xarr.xc1_11_qb)={vdd}
+ v(xarr.xc1_12_q)={vdd} v(xarr.xc1_12_qb)=0 v(xarr.xc1_13_q)=0 v(xarr.xc1_13_qb)={vdd} v(xarr.xc1_14_q)={vdd} v(xarr.xc1_14_qb)=0 v(xarr.xc1_15_q)=0 v(xarr.xc1_15_qb)={vdd}
.ic v(xarr.xc2_0_q)={vdd} v(xarr.xc2_0_qb)=0 v(xarr.xc2_1_q)=0 v(xarr.xc2_1_qb)={vdd} v(xarr.xc2_2_q)={vdd} v(xarr.xc2_2_qb)=0 v(xarr.xc2_3_q)=0 v(xarr.xc2_3_qb)={vdd}
+ v(xarr.xc2_4_q)={vdd} v(xarr.xc2_4_qb)=0 v(xarr.xc2_5_q)=0 v(xarr.xc2_5_qb)={vdd} v(xarr.xc2_6_q)={vdd} v(xarr.xc2_6_qb)=0 v(xarr.xc2_7_q)=0 v(xarr.xc2_7_qb)={vdd}
+ v(xarr.xc2_8_q)={vdd} v(xarr.xc2_8_qb)=0 v(xarr.xc2_9_q)=0 v(xarr.xc2_9_qb)={vdd} v(xarr.xc2_10_q)={vdd} v(xarr.xc2_10_qb)=0 v(xarr.xc2_11_q)=0 v(xarr.xc2_11_qb)={vdd}
+ v(xarr.xc2_12_q)={vdd} v(xarr.xc2_12_qb)=0 v(xarr.xc2_13_q)=0 v(xarr.xc2_13_qb)={vdd} v(xarr.xc2_14_q)={vdd} v(xarr.xc2_14_qb)=0 v(xarr.xc2_15_q)=0 v(xarr.xc2_15_qb)={vdd}
.ic v(xarr.xc3_0_q)={vdd} v(xarr.xc3_0_qb)=0 v(xarr.xc3_1_q)=0 v(xarr.xc3_1_qb)={vdd} v(xarr.xc3_2_q)={vdd} v(xarr.xc3_2_qb)=0 v(xarr.xc3_3_q)=0 v(xarr.xc3_3_qb)={vdd}
+ v(xarr.xc3_4_q)={vdd} v(xarr.xc3_4_qb)=0 v(xarr.xc3_5_q)=0 v(xarr.xc3_5_qb)={vdd} v(xarr.xc3_6_q)={vdd} v(xarr.xc3_6_qb)=0 v(xarr.xc3_7_q)=0 v(xarr.xc3_7_qb)={vdd}
+ v(xarr.xc3_8_q)={vdd} v(xarr.xc3_8_qb)=0 v(xarr.xc3_9_q)=0 v(xarr.xc3_9_qb)={vdd} v(xarr.xc3_10_q)={vdd} v(xarr.xc3_10_qb)=0 v(xarr.xc3_11_q)=0 v(xarr.xc3_11_qb)={vdd}
+ v(xarr.xc3_12_q)={vdd} v(xarr.xc3_12_qb)=0 v(xarr.xc3_13_q)=0 v(xarr.xc3_13_qb)={vdd} v(xarr.xc3_14_q)={vdd} v(xarr.xc3_14_qb)=0 v(xarr.xc3_15_q)=0 v(xarr.xc3_15_qb)={vdd}
.ic v(xarr.xc4_0_q)={vdd} v(xarr.xc4_0_qb)=0 v(xarr.xc4_1_q)=0 v(xarr.xc4_1_qb)={vdd} v(xarr.xc4_2_q)={vdd} v(xarr.xc4_2_qb)=0 v(xarr.xc4_3_q)=0 v(xarr.xc4_3_qb)={vdd}
+ v(xarr.xc4_4_q)={vdd} v(xarr.xc4_4_qb)=0 v(xarr.xc4_5_q)=0 v(xarr.xc4_5_qb)={vdd} v(xarr.xc4_6_q)={vdd} v(xarr.xc4_6_qb)=0 v(xarr.xc4_7_q)=0 v(xarr.xc4_7_qb)={vdd}
+ v(xarr.xc4_8_q)={vdd} v(xarr.xc4_8_qb)=0 v(xarr.xc4_9_q)=0 v(xarr.xc4_9_qb)={vdd} v(xarr.xc4_10_q)={vdd} v(xarr.xc4_10_qb)=0 v(xarr.xc4_11_q)=0 v(xarr.xc4_11_qb)={vdd}
+ v(xarr.xc4_12_q)={vdd} v(xarr.xc4_12_qb)=0 v(xarr.xc4_13_q)=0 v(xarr.xc4_13_qb)={vdd} v(xarr.xc4_14_q)={vdd} v(xarr.xc4_14_qb)=0 v(xarr.xc4_15_q)=0 v(xarr.xc4_15_qb)={vdd}
.ic v(xarr.xc5_0_q)={vdd} v(xarr.xc5_0_qb)=0 v(xarr.xc5_1_q)=0 v(xarr.xc5_1_qb)={vdd} v(xarr.xc5_2_q)={vdd} v(xarr.xc5_2_qb)=0 v(xarr.xc5_3_q)=0 v(xarr.xc5_3_qb)={vdd}
+ v(xarr.xc5_4_q)={vdd} v(xarr.xc5_4_qb)=0 v(xarr.xc5_5_q)=0 v(xarr.xc5_5_qb)={vdd} v(xarr.xc5_6_q)={vdd} v(xarr.xc5_6_qb)=0 v(xarr.xc5_7_q)=0 v(xarr.xc5_7_qb)={vdd}
+ v(xarr.xc5_8_q)={vdd} v(xarr.xc5_8_qb)=0 v(xarr.xc5_9_q)=0 v(xarr.xc5_9_qb)={vdd} v(xarr.xc5_10_q)={vdd} v(xarr.xc5_10_qb)=0 v(xarr.xc5_11_q)=0 v(xarr.xc5_11_qb)={vdd}
+ v(xarr.xc5_12_q)={vdd} v(xarr.xc5_12_qb)=0 v(xarr.xc5_13_q)=0 v(xarr.xc5_13_qb)={vdd} v(xarr.xc5_14_q)={vdd} v(xarr.xc5_14_qb)=0 v(xarr.xc5_15_q)=0 v(xarr.xc5_15_qb)={vdd}
.ic v(xarr.xc6_0_q)={vdd} v(xarr.xc6_0_qb)=0 v(xarr.xc6_1_q)=0 v(xarr.xc6_1_qb)={vdd} v(xarr.xc6_2_q)={vdd} v(xarr.xc6_2_qb)=0 v(xarr.xc6_3_q)=0 v(xarr.xc6_3_qb)={vdd}
+ v(xarr.xc6_4_q)={vdd} v(xarr.xc6_4_qb)=0 v(xarr.xc6_5_q)=0 v(xarr.xc6_5_qb)={vdd} v(xarr.xc6_6_q)={vdd} v(xarr.xc6_6_qb)=0 v(xarr.xc6_7_q)=0 v(xarr.xc6_7_qb)={vdd}
+ v(xarr.xc6_8_q)={vdd} v(xarr.xc6_8_qb)=0 v(xarr.xc6_9_q)=0 v(xarr.xc6_9_qb)={vdd} v(xarr.xc6_10_q)={vdd} v(xarr.xc6_10_qb)=0 v(xarr.xc6_11_q)=0 v(xarr.xc6_11_qb)={vdd}
+ v(xarr.xc6_12_q)={vdd} v(xarr.xc6_12_qb)=0 v(xarr.xc6_13_q)=0 v(xarr.xc6_13_qb)={vdd} v(xarr.xc6_14_q)={vdd} v(xarr.xc6_14_qb)=0 v(xarr.xc6_15_q)=0 v(xarr.xc6_15_qb)={vdd}
.ic v(xarr.xc7_0_q)={vdd} v(xarr.xc7_0_qb)=0 v(xarr.xc7_1_q)=0 v(xarr.xc7_1_qb)={vdd} v(xarr.xc7_2_q)={vdd} v(xarr.xc7_2_qb)=0 v(xarr.xc7_3_q)=0 v(xarr.xc7_3_qb)={vdd}
+ v(xarr.xc7_4_q)={vdd} v(xarr.xc7_4_qb)=0 v(xarr.xc7_5_q)=0 v(xarr.xc7_5_qb)={vdd} v(xarr.xc7_6_q)={vdd} v(xarr.xc7_6_qb)=0 v(xarr.xc7_7_q)=0 v(xarr.xc7_7_qb)={vdd}
+ v(xarr.xc7_8_q)={vdd} v(xarr.xc7_8_qb)=0 v(xarr.xc7_9_q)=0 v(xarr.xc7_9_qb)={vdd} v(xarr.xc7_10_q)={vdd} v(xarr.xc7_10_qb)=0 v(xarr.xc7_11_q)=0 v(xarr.xc7_11_qb)={vdd}
+ v(xarr.xc7_12_q)={vdd} v(xarr.xc7_12_qb)=0 v(xarr.xc7_13_q)=0 v(xarr.xc7_13_qb)={vdd} v(xarr.xc7_14_q)={vdd} v(xarr.xc7_14_qb)=0 v(xarr.xc7_15_q)=0 v(xarr.xc7_15_qb)={vdd}
.ic v(xarr.xc8_0_q)={vdd} v(xarr.xc8_0_qb)=0 v(xarr.xc8_1_q)=0 v(xarr.xc8_1_qb)={vdd} v(xarr.xc8_2_q)={vdd} v(xarr.xc8_2_qb)=0 v(xarr.xc8_3_q)=0 v(xarr.xc8_3_qb)={vdd}
+ v(xarr.xc8_4_q)={vdd} v(xarr.xc8_4_qb)=0 v(xarr.xc8_5_q)=0 v(xarr.xc8_5_qb)={vdd} v(xarr.xc8_6_q)={vdd} v(xarr.xc8_6_qb)=0 v(xarr.xc8_7_q)=0 v(xarr.xc8_7_qb)={vdd}
+ v(xarr.xc8_8_q)={vdd} v(xarr.xc8_8_qb)=0 v(xarr.xc8_9_q)=0 v(xarr.xc8_9_qb)={vdd} v(xarr.xc8_10_q)={vdd} v(xarr.xc8_10_qb)=0 v(xarr.xc8_11_q)=0 v(xarr.xc8_11_qb)={vdd}
+ v(xarr.xc8_12_q)={vdd} v(xarr.xc8_12_qb)=0 v(xarr.xc8_13_q)=0 v(xarr.xc8_13_qb)={vdd} v(xarr.xc8_14_q)={vdd} v(xarr.xc8_14_qb)=0 v(xarr.xc8_15_q)=0 v(xarr.xc8_15_qb)={vdd}
.ic v(xarr.xc9_0_q)={vdd} v(xarr.xc9_0_qb)=0 v(xarr.xc9_1_q)=0 v(xarr.xc9_1_qb)={vdd} v(xarr.xc9_2_q)={vdd} v(xarr.xc9_2_qb)=0 v(xarr.xc9_3_q)=0 v(xarr.xc9_3_qb)={vdd}
+ v(xarr.xc9_4_q)={vdd} v(xarr.xc9_4_qb)=0 v(xarr.xc9_5_q)=0 v(xarr.xc9_5_qb)={vdd} v(xarr.xc9_6_q)={vdd} v(xarr.xc9_6_qb)=0 v(xarr.xc9_7_q)=0 v(xarr.xc9_7_qb)={vdd}
+ v(xarr.xc9_8_q)={vdd} v(xarr.xc9_8_qb)=0 v(xarr.xc9_9_q)=0 v(xarr.xc9_9_qb)={vdd} v(xarr.xc9_10_q)={vdd} v(xarr.xc9_10_qb)=0 v(xarr.xc9_11_q)=0 v(xarr.xc9_11_qb)={vdd}
+ v(xarr.xc9_12_q)={vdd} v(xarr.xc9_12_qb)=0 v(xarr.xc9_13_q)=0 v(xarr.xc9_13_qb)={vdd} v(xarr.xc9_14_q)={vdd} v(xarr.xc9_14_qb)=0 v(xarr.xc9_15_q)=0 v(xarr.xc9_15_qb)={vdd}
.ic v(xarr.xc10_0_q)={vdd} v(xarr.xc10_0_qb)=0 v(xarr.xc10_1_q)=0 v(xarr.xc10_1_qb)={vdd} v(xarr.xc10_2_q)={vdd} v(xarr.xc10_2_qb)=0 v(xarr.xc10_3_q)=0 v(xarr.xc10_3_qb)={vdd}
+ v(xarr.xc10_4_q)={vdd} v(xarr.xc10_4_qb)=0 v(xarr.xc10_5_q)=0 v(xarr.xc10_5_qb)={vdd} v(xarr.xc10_6_q)={vdd} v(xarr.xc10_6_qb)=0 v(xarr.xc10_7_q)=0 v(xarr.xc10_7_qb)={vdd}
+ v(xarr.xc10_8_q)={vdd} v(xarr.xc10_8_qb)=0 v(xarr.xc10_9_q)=0 v(xarr.xc10_9_qb)={vdd} v(xarr.xc10_10_q)={vdd} v(xarr.xc10_10_qb)=0 v(xarr.xc10_11_q)=0 v(xarr.xc10_11_qb)={vdd}
+ v(xarr.xc10_12_q)={vdd} v(xarr.xc10_12_qb)=0 v(xarr.xc10_13_q)=0 v(xarr.xc10_13_qb)={vdd} v(xarr.xc10_14_q)={vdd} v(xarr.xc10_14_qb)=0 v(xarr.xc10_15_q)=0 v(xarr.xc10_15_qb)={vdd}
.ic v(xarr.xc11_0_q)={vdd} v(xarr.xc11_0_qb)=0 v(xarr.xc11_1_q)=0 v(xarr.xc11_1_qb)={vdd} v(xarr.xc11_2_q)={vdd} v(xarr.xc11_2_qb)=0 v(xarr.xc11_3_q)=0 v(xarr.xc11_3_qb)={vdd}
+ v(xarr.xc11_4_q)={vdd} v(xarr.xc11_4_qb)=0 v(xarr.xc11_5_q)=0 v(xarr.xc11_5_qb)={vdd} v(xarr.xc11_6_q)={vdd} v(xarr.xc11_6_qb)=0 v(xarr.xc11_7_q)=0 v(xarr.xc11_7_qb)={vdd}
+ v(xarr.xc11_8_q)={vdd} v(xarr.xc11_8_qb)=0 v(xarr.xc11_9_q)=0 v(xarr.xc11_9_qb)={vdd} v(xarr.xc11_10_q)={vdd} v(xarr.xc11_10_qb)=0 v(xarr.xc11_11_q)=0 v(xarr.xc11_11_qb)={vdd}
+ v(xarr.xc11_12_q)={vdd} v(xarr.xc11_12_qb)=0 v(xarr.xc11_13_q)=0 v(xarr.xc11_13_qb)={vdd} v(xarr.xc11_14_q)={vdd} v(xarr.xc11_14_qb)=0 v(xarr.xc11_15_q)=0 v(xarr.xc11_15_qb)={vdd}
.ic v(xarr.xc12_0_q)={vdd} v(xarr.xc12_0_qb)=0 v(xarr.xc12_1_q)=0 v(xarr.xc12_1_qb)={vdd} v(xarr.xc12_2_q)={vdd} v(xarr.xc12_2_qb)=0 v(xarr.xc12_3_q)=0 v(xarr.xc12_3_qb)={vdd}
+ v(xarr.xc12_4_q)={vdd} v(xarr.xc12_4_qb)=0 v(xarr.xc12_5_q)=0 v(xarr.xc12_5_qb)={vdd} v(xarr.xc12_6_q)={vdd} v(xarr.xc12_6_qb)=0 v(xarr.xc12_7_q)=0 v(xarr.xc12_7_qb)={vdd}
+ v(xarr.xc12_8_q)={vdd} v(xarr.xc12_8_qb)=0 v(xarr.xc12_9_q)=0 v(xarr.xc12_9_qb)={vdd} v(xarr.xc12_10_q)={vdd} v(xarr.xc12_10_qb)=0 v(xarr.xc12_11_q)=0 v(xarr.xc12_11_qb)={vdd}
+ v(xarr.xc12_12_q)={vdd} v(xarr.xc12_12_qb)=0 v(xarr.xc12_13_q)=0 v(xarr.xc12_13_qb)={vdd} v(xarr.xc12_14_q)={vdd} v(xarr.xc12_14_qb)=0 v(xarr.xc12_15_q)=0 v(xarr.xc12_15_qb)={vdd}
.ic v(xarr.xc13_0_q)={vdd} v(xarr.xc13_0_qb)=0 v(xarr.xc13_1_q)=0 v(xarr.xc13_1_qb)={vdd} v(xarr.xc13_2_q)={vdd} v(xarr.xc13_2_qb)=0 v(xarr.xc13_3_q)=0 v(xarr.xc13_3_qb)={vdd}
+ v(xarr.xc13_4_q)={vdd} v(xarr.xc13_4_qb)=0 v(xarr.xc13_5_q)=0 v(xarr.xc13_5_qb)={vdd} v(xarr.xc13_6_q)={vdd} v(xarr.xc13_6_qb)=0 v(xarr.xc13_7_q)=0 v(xarr.xc13_7_qb)={vdd}
+ v(xarr.xc13_8_q)={vdd} v(xarr.xc13_8_qb)=0 v(xarr.xc13_9_q)=0 v(xarr.xc13_9_qb)={vdd} v(xarr.xc13_10_q)={vdd} v(xarr.xc13_10_qb)=0 v(xarr.xc13_11_q)=0 v(xarr.xc13_11_qb)={vdd}
+ v(xarr.xc13_12_q)={vdd} v(xarr.xc13_12_qb)=0 v(xarr.xc13_13_q)=0 v(xarr.xc13_13_qb)={vdd} v(xarr.xc13_14_q)={vdd} v(xarr.xc13_14_qb)=0 v(xarr.xc13_15_q)=0 v(xarr.xc13_15_qb)={vdd}
.ic v(xarr.xc14_0_q)={vdd} v(xarr.xc14_0_qb)=0 v(xarr.xc14_1_q)=0 v(xarr.xc14_1_qb)={vdd} v(xarr.xc14_2_q)={vdd} v(xarr.xc14_2_qb)=0 v(xarr.xc14_3_q)=0 v(xarr.xc14_3_qb)={vdd}
+ v(xarr.xc14_4_q)={vdd} v(xarr.xc14_4_qb)=0 v(xarr.xc14_5_q)=0 v(xarr.xc14_5_qb)={vdd} v(xarr.xc14_6_q)={vdd} v(xarr.xc14_6_qb)=0 v(xarr.xc14_7_q)=0 v(xarr.xc14_7_qb)={vdd}
+ v(xarr.xc14_8_q)={vdd} v(xarr.xc14_8_qb)=0 v(xarr.xc14_9_q)=0 v(xarr.xc14_9_qb)={vdd} v(xarr.xc14_10_q)={vdd} v(xarr.xc14_10_qb)=0 v(xarr.xc14_11_q)=0 v(xarr.xc14_11_qb)={vdd}
+ v(xarr.xc14_12_q)={vdd} v(xarr.xc14_12_qb)=0 v(xarr.xc14_13_q)=0 v(xarr.xc14_13_qb)={vdd} v(xarr.xc14_14_q)={vdd} v(xarr.xc14_14_qb)=0 v(xarr.xc14_15_q)=0 v(xarr.xc14_15_qb)={vdd}
.ic v(xarr.xc15_0_q)=0 v(xarr.xc15_0_qb)={vdd} v(xarr.xc15_1_q)={vdd} v(xarr.xc15_1_qb)=0 v(xarr.xc15_2_q)=0 v(xarr.xc15_2_qb)={vdd} v(xarr.xc15_3_q)={vdd} v(xarr.xc15_3_qb)=0
+ v(xarr.xc15_4_q)=0 v(xarr.xc15_4_qb)={vdd} v(xarr.xc15_5_q)={vdd} v(xarr.xc15_5_qb)=0 v(xarr.xc15_6_q)=0 v(xarr.xc15_6_qb)={vdd} v(xarr.xc15_7_q)={vdd} v(xarr.xc15_7_qb)=0
+ v(xarr.xc15_8_q)=0 v(xarr.xc15_8_qb)={vdd} v(xarr.xc15_9_q)={vdd} v(xarr.xc15_9_qb)=0 v(xarr.xc15_10_q)=0 v(xarr.xc15_10_qb)={vdd} v(xarr.xc15_11_q)={vdd} v(xarr.xc15_11_qb)=0
+ v(xarr.xc15_12_q)=0 v(xarr.xc15_12_qb)={vdd} v(xarr.xc15_13_q)={vdd} v(xarr.xc15_13_qb)=0 v(xarr.xc15_14_q)=0 v(xarr.xc15_14_qb)={vdd} v(xarr.xc15_15_q)={vdd} v(xarr.xc15_15_qb)=0

* sparse solver took minutes on the operating point at -40 C
.option klu
.control
set num_threads=1
option method=gear reltol=1e-4
save v(VDD) v(WL15) v(PRE_B)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(bl{$c}) v(blb{$c})
end
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xarr.xc{$r}_{$c}_q) v(xarr.xc{$r}_{$c}_qb)
  end
end
tran 2p 1.2n
let vmax = v(vdd)[0]
let half = vmax/2
* every cell at its preset: ngspice only warns on a missing node
let nok = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let want = vmax*((({$c}%2) eq 1) eq ({$r} eq 15))
    let dq = -1
    let dq = abs(v(xarr.xc{$r}_{$c}_q)[0] - want) + abs(v(xarr.xc{$r}_{$c}_qb)[0] - (vmax - want))
    if dq ge 0 and dq lt 0.1*vmax
      let nok = nok + 1
    end
  end
end
if nok ne 256
  echo "ERROR: cells not at their preset data"
  quit 1
end
let twl = -1
meas tran twl when v(wl15)=$&half rise=1
let tm = twl + 0.3n
* smallest split over the columns
let smin = 1e3
let cmin = -1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let dd = (v(blb{$c}) - v(bl{$c}))*(1 - 2*({$c}%2))
  let sc = -99
  meas tran sc find dd at=$&tm
  echo "column $c split: $&sc V"
  if sc lt smin
    let smin = sc
    let cmin = $c
  end
end
echo "worst column: $&cmin, WL15 at VDD/2: $&twl s"
let bl_split_mv = smin*1e3
echo "bl_split_mv = $&bl_split_mv"
.endc
.end
