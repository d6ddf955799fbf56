* blk_sa_offset: 30 SAs, mismatch

.param tend = 80n
.param vramp = 0.05

VDD  VDD 0 {vdd}
VSS  VSS 0 0

* input ramps: +50 to -50 mV
VBLS  blsrc  0 PWL(0 {vdd-vramp} {tend/2} {vdd} {tend} {vdd})
VBLBS blbsrc 0 PWL(0 {vdd} {tend/2} {vdd} {tend} {vdd-vramp})

* SAE every 2 ns
VSAE sae_i 0 PULSE(0 {vdd} 0.8n 0.1n 0.1n 0.6n 2n)
XBSA saea sae_i VDD VSS sg13g2_buf_8
XBSB saeb sae_i VDD VSS sg13g2_buf_8
* SAE wire
XCSA saea VSS cparasitic c=8f
XCSB saeb VSS cparasitic c=8f

* per instance: bitlines, dout
XRL1 blsrc bl1 VSS rppd w=1u l=1u
XRB1 blbsrc blb1 VSS rppd w=1u l=1u
XCL1 bl1 VSS cparasitic c=20f
XCB1 blb1 VSS cparasitic c=20f
XSA1 bl1 blb1 saea so1 sob1 VDD VSS katmar_sa
XDO1 so1 sob1 saea q1 VDD VSS katmar_dout
XQL1 qn1 q1 VDD VSS sg13g2_inv_1
XCQ1 q1 VSS cparasitic c=10f
XRL2 blsrc bl2 VSS rppd w=1u l=1u
XRB2 blbsrc blb2 VSS rppd w=1u l=1u
XCL2 bl2 VSS cparasitic c=20f
XCB2 blb2 VSS cparasitic c=20f
XSA2 bl2 blb2 saea so2 sob2 VDD VSS katmar_sa
XDO2 so2 sob2 saea q2 VDD VSS katmar_dout
XQL2 qn2 q2 VDD VSS sg13g2_inv_1
XCQ2 q2 VSS cparasitic c=10f
XRL3 blsrc bl3 VSS rppd w=1u l=1u
XRB3 blbsrc blb3 VSS rppd w=1u l=1u
XCL3 bl3 VSS cparasitic c=20f
XCB3 blb3 VSS cparasitic c=20f
XSA3 bl3 blb3 saea so3 sob3 VDD VSS katmar_sa
XDO3 so3 sob3 saea q3 VDD VSS katmar_dout
XQL3 qn3 q3 VDD VSS sg13g2_inv_1
XCQ3 q3 VSS cparasitic c=10f
XRL4 blsrc bl4 VSS rppd w=1u l=1u
XRB4 blbsrc blb4 VSS rppd w=1u l=1u
XCL4 bl4 VSS cparasitic c=20f
XCB4 blb4 VSS cparasitic c=20f
XSA4 bl4 blb4 saea so4 sob4 VDD VSS katmar_sa
XDO4 so4 sob4 saea q4 VDD VSS katmar_dout
XQL4 qn4 q4 VDD VSS sg13g2_inv_1
XCQ4 q4 VSS cparasitic c=10f
XRL5 blsrc bl5 VSS rppd w=1u l=1u
XRB5 blbsrc blb5 VSS rppd w=1u l=1u
XCL5 bl5 VSS cparasitic c=20f
XCB5 blb5 VSS cparasitic c=20f
XSA5 bl5 blb5 saea so5 sob5 VDD VSS katmar_sa
XDO5 so5 sob5 saea q5 VDD VSS katmar_dout
XQL5 qn5 q5 VDD VSS sg13g2_inv_1
XCQ5 q5 VSS cparasitic c=10f
XRL6 blsrc bl6 VSS rppd w=1u l=1u
XRB6 blbsrc blb6 VSS rppd w=1u l=1u
XCL6 bl6 VSS cparasitic c=20f
XCB6 blb6 VSS cparasitic c=20f
XSA6 bl6 blb6 saea so6 sob6 VDD VSS katmar_sa
XDO6 so6 sob6 saea q6 VDD VSS katmar_dout
XQL6 qn6 q6 VDD VSS sg13g2_inv_1
XCQ6 q6 VSS cparasitic c=10f
XRL7 blsrc bl7 VSS rppd w=1u l=1u
XRB7 blbsrc blb7 VSS rppd w=1u l=1u
XCL7 bl7 VSS cparasitic c=20f
XCB7 blb7 VSS cparasitic c=20f
XSA7 bl7 blb7 saea so7 sob7 VDD VSS katmar_sa
XDO7 so7 sob7 saea q7 VDD VSS katmar_dout
XQL7 qn7 q7 VDD VSS sg13g2_inv_1
XCQ7 q7 VSS cparasitic c=10f
XRL8 blsrc bl8 VSS rppd w=1u l=1u
XRB8 blbsrc blb8 VSS rppd w=1u l=1u
XCL8 bl8 VSS cparasitic c=20f
XCB8 blb8 VSS cparasitic c=20f
XSA8 bl8 blb8 saea so8 sob8 VDD VSS katmar_sa
XDO8 so8 sob8 saea q8 VDD VSS katmar_dout
XQL8 qn8 q8 VDD VSS sg13g2_inv_1
XCQ8 q8 VSS cparasitic c=10f
XRL9 blsrc bl9 VSS rppd w=1u l=1u
XRB9 blbsrc blb9 VSS rppd w=1u l=1u
XCL9 bl9 VSS cparasitic c=20f
XCB9 blb9 VSS cparasitic c=20f
XSA9 bl9 blb9 saea so9 sob9 VDD VSS katmar_sa
XDO9 so9 sob9 saea q9 VDD VSS katmar_dout
XQL9 qn9 q9 VDD VSS sg13g2_inv_1
XCQ9 q9 VSS cparasitic c=10f
XRL10 blsrc bl10 VSS rppd w=1u l=1u
XRB10 blbsrc blb10 VSS rppd w=1u l=1u
XCL10 bl10 VSS cparasitic c=20f
XCB10 blb10 VSS cparasitic c=20f
XSA10 bl10 blb10 saea so10 sob10 VDD VSS katmar_sa
XDO10 so10 sob10 saea q10 VDD VSS katmar_dout
XQL10 qn10 q10 VDD VSS sg13g2_inv_1
XCQ10 q10 VSS cparasitic c=10f
XRL11 blsrc bl11 VSS rppd w=1u l=1u
XRB11 blbsrc blb11 VSS rppd w=1u l=1u
XCL11 bl11 VSS cparasitic c=20f
XCB11 blb11 VSS cparasitic c=20f
XSA11 bl11 blb11 saea so11 sob11 VDD VSS katmar_sa
XDO11 so11 sob11 saea q11 VDD VSS katmar_dout
XQL11 qn11 q11 VDD VSS sg13g2_inv_1
XCQ11 q11 VSS cparasitic c=10f
XRL12 blsrc bl12 VSS rppd w=1u l=1u
XRB12 blbsrc blb12 VSS rppd w=1u l=1u
XCL12 bl12 VSS cparasitic c=20f
XCB12 blb12 VSS cparasitic c=20f
XSA12 bl12 blb12 saea so12 sob12 VDD VSS katmar_sa
XDO12 so12 sob12 saea q12 VDD VSS katmar_dout
XQL12 qn12 q12 VDD VSS sg13g2_inv_1
XCQ12 q12 VSS cparasitic c=10f
XRL13 blsrc bl13 VSS rppd w=1u l=1u
XRB13 blbsrc blb13 VSS rppd w=1u l=1u
XCL13 bl13 VSS cparasitic c=20f
XCB13 blb13 VSS cparasitic c=20f
XSA13 bl13 blb13 saea so13 sob13 VDD VSS katmar_sa
XDO13 so13 sob13 saea q13 VDD VSS katmar_dout
XQL13 qn13 q13 VDD VSS sg13g2_inv_1
XCQ13 q13 VSS cparasitic c=10f
XRL14 blsrc bl14 VSS rppd w=1u l=1u
XRB14 blbsrc blb14 VSS rppd w=1u l=1u
XCL14 bl14 VSS cparasitic c=20f
XCB14 blb14 VSS cparasitic c=20f
XSA14 bl14 blb14 saea so14 sob14 VDD VSS katmar_sa
XDO14 so14 sob14 saea q14 VDD VSS katmar_dout
XQL14 qn14 q14 VDD VSS sg13g2_inv_1
XCQ14 q14 VSS cparasitic c=10f
XRL15 blsrc bl15 VSS rppd w=1u l=1u
XRB15 blbsrc blb15 VSS rppd w=1u l=1u
XCL15 bl15 VSS cparasitic c=20f
XCB15 blb15 VSS cparasitic c=20f
XSA15 bl15 blb15 saea so15 sob15 VDD VSS katmar_sa
XDO15 so15 sob15 saea q15 VDD VSS katmar_dout
XQL15 qn15 q15 VDD VSS sg13g2_inv_1
XCQ15 q15 VSS cparasitic c=10f
XRL16 blsrc bl16 VSS rppd w=1u l=1u
XRB16 blbsrc blb16 VSS rppd w=1u l=1u
XCL16 bl16 VSS cparasitic c=20f
XCB16 blb16 VSS cparasitic c=20f
XSA16 bl16 blb16 saeb so16 sob16 VDD VSS katmar_sa
XDO16 so16 sob16 saeb q16 VDD VSS katmar_dout
XQL16 qn16 q16 VDD VSS sg13g2_inv_1
XCQ16 q16 VSS cparasitic c=10f
XRL17 blsrc bl17 VSS rppd w=1u l=1u
XRB17 blbsrc blb17 VSS rppd w=1u l=1u
XCL17 bl17 VSS cparasitic c=20f
XCB17 blb17 VSS cparasitic c=20f
XSA17 bl17 blb17 saeb so17 sob17 VDD VSS katmar_sa
XDO17 so17 sob17 saeb q17 VDD VSS katmar_dout
XQL17 qn17 q17 VDD VSS sg13g2_inv_1
XCQ17 q17 VSS cparasitic c=10f
XRL18 blsrc bl18 VSS rppd w=1u l=1u
XRB18 blbsrc blb18 VSS rppd w=1u l=1u
XCL18 bl18 VSS cparasitic c=20f
XCB18 blb18 VSS cparasitic c=20f
XSA18 bl18 blb18 saeb so18 sob18 VDD VSS katmar_sa
XDO18 so18 sob18 saeb q18 VDD VSS katmar_dout
XQL18 qn18 q18 VDD VSS sg13g2_inv_1
XCQ18 q18 VSS cparasitic c=10f
XRL19 blsrc bl19 VSS rppd w=1u l=1u
XRB19 blbsrc blb19 VSS rppd w=1u l=1u
XCL19 bl19 VSS cparasitic c=20f
XCB19 blb19 VSS cparasitic c=20f
XSA19 bl19 blb19 saeb so19 sob19 VDD VSS katmar_sa
XDO19 so19 sob19 saeb q19 VDD VSS katmar_dout
XQL19 qn19 q19 VDD VSS sg13g2_inv_1
XCQ19 q19 VSS cparasitic c=10f
XRL20 blsrc bl20 VSS rppd w=1u l=1u
XRB20 blbsrc blb20 VSS rppd w=1u l=1u
XCL20 bl20 VSS cparasitic c=20f
XCB20 blb20 VSS cparasitic c=20f
XSA20 bl20 blb20 saeb so20 sob20 VDD VSS katmar_sa
XDO20 so20 sob20 saeb q20 VDD VSS katmar_dout
XQL20 qn20 q20 VDD VSS sg13g2_inv_1
XCQ20 q20 VSS cparasitic c=10f
XRL21 blsrc bl21 VSS rppd w=1u l=1u
XRB21 blbsrc blb21 VSS rppd w=1u l=1u
XCL21 bl21 VSS cparasitic c=20f
XCB21 blb21 VSS cparasitic c=20f
XSA21 bl21 blb21 saeb so21 sob21 VDD VSS katmar_sa
XDO21 so21 sob21 saeb q21 VDD VSS katmar_dout
XQL21 qn21 q21 VDD VSS sg13g2_inv_1
XCQ21 q21 VSS cparasitic c=10f
XRL22 blsrc bl22 VSS rppd w=1u l=1u
XRB22 blbsrc blb22 VSS rppd w=1u l=1u
XCL22 bl22 VSS cparasitic c=20f
XCB22 blb22 VSS cparasitic c=20f
XSA22 bl22 blb22 saeb so22 sob22 VDD VSS katmar_sa
XDO22 so22 sob22 saeb q22 VDD VSS katmar_dout
XQL22 qn22 q22 VDD VSS sg13g2_inv_1
XCQ22 q22 VSS cparasitic c=10f
XRL23 blsrc bl23 VSS rppd w=1u l=1u
XRB23 blbsrc blb23 VSS rppd w=1u l=1u
XCL23 bl23 VSS cparasitic c=20f
XCB23 blb23 VSS cparasitic c=20f
XSA23 bl23 blb23 saeb so23 sob23 VDD VSS katmar_sa
XDO23 so23 sob23 saeb q23 VDD VSS katmar_dout
XQL23 qn23 q23 VDD VSS sg13g2_inv_1
XCQ23 q23 VSS cparasitic c=10f
XRL24 blsrc bl24 VSS rppd w=1u l=1u
XRB24 blbsrc blb24 VSS rppd w=1u l=1u
XCL24 bl24 VSS cparasitic c=20f
XCB24 blb24 VSS cparasitic c=20f
XSA24 bl24 blb24 saeb so24 sob24 VDD VSS katmar_sa
XDO24 so24 sob24 saeb q24 VDD VSS katmar_dout
XQL24 qn24 q24 VDD VSS sg13g2_inv_1
XCQ24 q24 VSS cparasitic c=10f
XRL25 blsrc bl25 VSS rppd w=1u l=1u
XRB25 blbsrc blb25 VSS rppd w=1u l=1u
XCL25 bl25 VSS cparasitic c=20f
XCB25 blb25 VSS cparasitic c=20f
XSA25 bl25 blb25 saeb so25 sob25 VDD VSS katmar_sa
XDO25 so25 sob25 saeb q25 VDD VSS katmar_dout
XQL25 qn25 q25 VDD VSS sg13g2_inv_1
XCQ25 q25 VSS cparasitic c=10f
XRL26 blsrc bl26 VSS rppd w=1u l=1u
XRB26 blbsrc blb26 VSS rppd w=1u l=1u
XCL26 bl26 VSS cparasitic c=20f
XCB26 blb26 VSS cparasitic c=20f
XSA26 bl26 blb26 saeb so26 sob26 VDD VSS katmar_sa
XDO26 so26 sob26 saeb q26 VDD VSS katmar_dout
XQL26 qn26 q26 VDD VSS sg13g2_inv_1
XCQ26 q26 VSS cparasitic c=10f
XRL27 blsrc bl27 VSS rppd w=1u l=1u
XRB27 blbsrc blb27 VSS rppd w=1u l=1u
XCL27 bl27 VSS cparasitic c=20f
XCB27 blb27 VSS cparasitic c=20f
XSA27 bl27 blb27 saeb so27 sob27 VDD VSS katmar_sa
XDO27 so27 sob27 saeb q27 VDD VSS katmar_dout
XQL27 qn27 q27 VDD VSS sg13g2_inv_1
XCQ27 q27 VSS cparasitic c=10f
XRL28 blsrc bl28 VSS rppd w=1u l=1u
XRB28 blbsrc blb28 VSS rppd w=1u l=1u
XCL28 bl28 VSS cparasitic c=20f
XCB28 blb28 VSS cparasitic c=20f
XSA28 bl28 blb28 saeb so28 sob28 VDD VSS katmar_sa
XDO28 so28 sob28 saeb q28 VDD VSS katmar_dout
XQL28 qn28 q28 VDD VSS sg13g2_inv_1
XCQ28 q28 VSS cparasitic c=10f
XRL29 blsrc bl29 VSS rppd w=1u l=1u
XRB29 blbsrc blb29 VSS rppd w=1u l=1u
XCL29 bl29 VSS cparasitic c=20f
XCB29 blb29 VSS cparasitic c=20f
XSA29 bl29 blb29 saeb so29 sob29 VDD VSS katmar_sa
XDO29 so29 sob29 saeb q29 VDD VSS katmar_dout
XQL29 qn29 q29 VDD VSS sg13g2_inv_1
XCQ29 q29 VSS cparasitic c=10f
XRL30 blsrc bl30 VSS rppd w=1u l=1u
XRB30 blbsrc blb30 VSS rppd w=1u l=1u
XCL30 bl30 VSS cparasitic c=20f
XCB30 blb30 VSS cparasitic c=20f
XSA30 bl30 blb30 saeb so30 sob30 VDD VSS katmar_sa
XDO30 so30 sob30 saeb q30 VDD VSS katmar_dout
XQL30 qn30 q30 VDD VSS sg13g2_inv_1
XCQ30 q30 VSS cparasitic c=10f

* dout start: Q = 0
.ic v(xdo1.qb)={vdd} v(q1)=0 v(xdo2.qb)={vdd} v(q2)=0 v(xdo3.qb)={vdd} v(q3)=0 v(xdo4.qb)={vdd} v(q4)=0 v(xdo5.qb)={vdd} v(q5)=0
.ic v(xdo6.qb)={vdd} v(q6)=0 v(xdo7.qb)={vdd} v(q7)=0 v(xdo8.qb)={vdd} v(q8)=0 v(xdo9.qb)={vdd} v(q9)=0 v(xdo10.qb)={vdd} v(q10)=0
.ic v(xdo11.qb)={vdd} v(q11)=0 v(xdo12.qb)={vdd} v(q12)=0 v(xdo13.qb)={vdd} v(q13)=0 v(xdo14.qb)={vdd} v(q14)=0 v(xdo15.qb)={vdd} v(q15)=0
.ic v(xdo16.qb)={vdd} v(q16)=0 v(xdo17.qb)={vdd} v(q17)=0 v(xdo18.qb)={vdd} v(q18)=0 v(xdo19.qb)={vdd} v(q19)=0 v(xdo20.qb)={vdd} v(q20)=0
.ic v(xdo21.qb)={vdd} v(q21)=0 v(xdo22.qb)={vdd} v(q22)=0 v(xdo23.qb)={vdd} v(q23)=0 v(xdo24.qb)={vdd} v(q24)=0 v(xdo25.qb)={vdd} v(q25)=0
.ic v(xdo26.qb)={vdd} v(q26)=0 v(xdo27.qb)={vdd} v(q27)=0 v(xdo28.qb)={vdd} v(q28)=0 v(xdo29.qb)={vdd} v(q29)=0 v(xdo30.qb)={vdd} v(q30)=0

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(sae_i) v(blsrc) v(blbsrc)
save v(so1) v(sob1) v(so2) v(sob2) v(so3) v(sob3) v(so4) v(sob4) v(so5) v(sob5) v(so6) v(sob6)
save v(so7) v(sob7) v(so8) v(sob8) v(so9) v(sob9) v(so10) v(sob10) v(so11) v(sob11) v(so12) v(sob12)
save v(so13) v(sob13) v(so14) v(sob14) v(so15) v(sob15) v(so16) v(sob16) v(so17) v(sob17) v(so18) v(sob18)
save v(so19) v(sob19) v(so20) v(sob20) v(so21) v(sob21) v(so22) v(sob22) v(so23) v(sob23) v(so24) v(sob24)
save v(so25) v(sob25) v(so26) v(sob26) v(so27) v(sob27) v(so28) v(sob28) v(so29) v(sob29) v(so30) v(sob30)
tran 10p 80n
set wr_singlescale
set wr_vecnames
wrdata sa_offset.dat v(sae_i) v(blsrc) v(blbsrc) v(vdd)
+ v(so1) v(sob1) v(so2) v(sob2) v(so3) v(sob3) v(so4) v(sob4) v(so5) v(sob5) v(so6) v(sob6)
+ v(so7) v(sob7) v(so8) v(sob8) v(so9) v(sob9) v(so10) v(sob10) v(so11) v(sob11) v(so12) v(sob12)
+ v(so13) v(sob13) v(so14) v(sob14) v(so15) v(sob15) v(so16) v(sob16) v(so17) v(sob17) v(so18) v(sob18)
+ v(so19) v(sob19) v(so20) v(sob20) v(so21) v(sob21) v(so22) v(sob22) v(so23) v(sob23) v(so24) v(sob24)
+ v(so25) v(sob25) v(so26) v(sob26) v(so27) v(sob27) v(so28) v(sob28) v(so29) v(sob29) v(so30) v(sob30)
.endc
.end
