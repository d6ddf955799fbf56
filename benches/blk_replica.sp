Katmar replica and trim bench: ctrl, decoder, replica, one column
.options method=gear reltol=1e-4
VDD VDD 0 {vdd}
VSS VSS 0 0

* stimulus: kit buffers, 100 ps edges
* CLK: 8 reads, write, 2 reads
VCLK CLKS 0 PWL(0 0
+ 1.0n 0 1.1n {vdd} 4.0n {vdd} 4.1n 0
+ 7.0n 0 7.1n {vdd} 10.0n {vdd} 10.1n 0
+ 13.0n 0 13.1n {vdd} 16.0n {vdd} 16.1n 0
+ 19.0n 0 19.1n {vdd} 22.0n {vdd} 22.1n 0
+ 25.0n 0 25.1n {vdd} 28.0n {vdd} 28.1n 0
+ 31.0n 0 31.1n {vdd} 34.0n {vdd} 34.1n 0
+ 37.0n 0 37.1n {vdd} 40.0n {vdd} 40.1n 0
+ 43.0n 0 43.1n {vdd} 46.0n {vdd} 46.1n 0
+ 49.0n 0 49.1n {vdd} 52.0n {vdd} 52.1n 0
+ 55.0n 0 55.1n {vdd} 58.0n {vdd} 58.1n 0
+ 61.0n 0 61.1n {vdd} 75.0n {vdd} 75.1n 0
+ 78.0n 0 78.1n {vdd} 81.0n {vdd} 81.1n 0
+ )
XBCLK CLK CLKS VDD VSS sg13g2_buf_2
* address 1111, CE = 1
XTA0 A0S VDD VSS sg13g2_tiehi
XBA0 A0D A0S VDD VSS sg13g2_buf_2
XTA1 A1S VDD VSS sg13g2_tiehi
XBA1 A1D A1S VDD VSS sg13g2_buf_2
XTA2 A2S VDD VSS sg13g2_tiehi
XBA2 A2D A2S VDD VSS sg13g2_buf_2
XTA3 A3S VDD VSS sg13g2_tiehi
XBA3 A3D A3S VDD VSS sg13g2_buf_2
XTCE CES VDD VSS sg13g2_tiehi
XBCE CED CES VDD VSS sg13g2_buf_2
* WE, D0: the write
VWE WES 0 PWL(0 0 53.5n 0 53.6n {vdd} 57.0n {vdd} 57.1n 0)
XBWE WED WES VDD VSS sg13g2_buf_2
VD0 D0S 0 PWL(0 0 53.5n 0 53.6n {vdd})
XBD0 D0D D0S VDD VSS sg13g2_buf_2
* TRIM: changed while idle, 0.4 ns after CLK falls
* a code change moves RBL by up to 4 units' charge: short 0.1 V after 1 ns at ss_cold
VTR0 TRS0 0 PWL(0 0 10.5n 0 10.6n {vdd} 16.5n {vdd} 16.6n 0 22.5n 0 22.6n {vdd} 28.5n {vdd} 28.6n 0 34.5n 0 34.6n {vdd} 40.5n {vdd} 40.6n 0 46.5n 0 46.6n {vdd} 52.5n {vdd} 52.6n 0)
XBTR0 TRIM0 TRS0 VDD VSS sg13g2_buf_2
VTR1 TRS1 0 PWL(0 0 16.5n 0 16.6n {vdd} 28.5n {vdd} 28.6n 0 40.5n 0 40.6n {vdd} 52.5n {vdd} 52.6n 0)
XBTR1 TRIM1 TRS1 VDD VSS sg13g2_buf_2
VTR2 TRS2 0 PWL(0 0 28.5n 0 28.6n {vdd} 52.5n {vdd} 52.6n 0)
XBTR2 TRIM2 TRS2 VDD VSS sg13g2_buf_2
* registers
XRA0 A0D CLK A0 VDD VSS katmar_reg
XRA1 A1D CLK A1 VDD VSS katmar_reg
XRA2 A2D CLK A2 VDD VSS katmar_reg
XRA3 A3D CLK A3 VDD VSS katmar_reg
XRCE CED CLK CE VDD VSS katmar_reg
XRWE WED CLK WE VDD VSS katmar_reg
XRD0 D0D CLK D0 VDD VSS katmar_reg
* timing path
XCTRL CLK CE WE RDONE PRE_B WLEN RWL SAE WPULSE VDD VSS katmar_ctrl
XDEC A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS katmar_decoder
XREP RWL TRIM0 TRIM1 TRIM2 PRE_B RDONE VDD VSS katmar_replica
* column 15
XC0 BL BLB WL0 VDD VSS katmar_bitcell
XC1 BL BLB WL1 VDD VSS katmar_bitcell
XC2 BL BLB WL2 VDD VSS katmar_bitcell
XC3 BL BLB WL3 VDD VSS katmar_bitcell
XC4 BL BLB WL4 VDD VSS katmar_bitcell
XC5 BL BLB WL5 VDD VSS katmar_bitcell
XC6 BL BLB WL6 VDD VSS katmar_bitcell
XC7 BL BLB WL7 VDD VSS katmar_bitcell
XC8 BL BLB WL8 VDD VSS katmar_bitcell
XC9 BL BLB WL9 VDD VSS katmar_bitcell
XC10 BL BLB WL10 VDD VSS katmar_bitcell
XC11 BL BLB WL11 VDD VSS katmar_bitcell
XC12 BL BLB WL12 VDD VSS katmar_bitcell
XC13 BL BLB WL13 VDD VSS katmar_bitcell
XC14 BL BLB WL14 VDD VSS katmar_bitcell
XC15 BL BLB WL15 VDD VSS katmar_bitcell
* bitline wire, extracted BL15
XCBL BL VSS cparasitic c=6.7f
XCBLB BLB VSS cparasitic c=6.7f
XPRE BL BLB PRE_B VDD katmar_precharge
XWD D0 WPULSE BL BLB VDD VSS katmar_wdrv
XSA BL BLB SAE SO SOB VDD VSS katmar_sa
XDO SO SOB SAE Q VDD VSS katmar_dout
XLQ QL Q VDD VSS sg13g2_inv_1
XCQ Q VSS cparasitic c=10f
* wordline loads
XW15C0 VDD VDD WL15 VDD VSS katmar_bitcell
XW15C1 VDD VDD WL15 VDD VSS katmar_bitcell
XW15C2 VDD VDD WL15 VDD VSS katmar_bitcell
XW15C3 VDD VDD WL15 VDD VSS katmar_bitcell
XW15C4 VDD VDD WL15 VDD VSS katmar_bitcell
XW15C5 VDD VDD WL15 VDD VSS katmar_bitcell
XW15C6 VDD VDD WL15 VDD VSS katmar_bitcell
XW15C7 VDD VDD WL15 VDD VSS katmar_bitcell
XW15C8 VDD VDD WL15 VDD VSS katmar_bitcell
XW15C9 VDD VDD WL15 VDD VSS katmar_bitcell
XW15C10 VDD VDD WL15 VDD VSS katmar_bitcell
XW15C11 VDD VDD WL15 VDD VSS katmar_bitcell
XW15C12 VDD VDD WL15 VDD VSS katmar_bitcell
XW15C13 VDD VDD WL15 VDD VSS katmar_bitcell
XW15C14 VDD VDD WL15 VDD VSS katmar_bitcell
* WL wire, extracted; other rows 32 gates + wire
XCWL15 WL15 VSS cparasitic c=21.8f
XCWL0 WL0 VSS cparasitic c=28f
XCWL1 WL1 VSS cparasitic c=28f
XCWL2 WL2 VSS cparasitic c=28f
XCWL3 WL3 VSS cparasitic c=28f
XCWL4 WL4 VSS cparasitic c=28f
XCWL5 WL5 VSS cparasitic c=28f
XCWL6 WL6 VSS cparasitic c=28f
XCWL7 WL7 VSS cparasitic c=28f
XCWL8 WL8 VSS cparasitic c=28f
XCWL9 WL9 VSS cparasitic c=28f
XCWL10 WL10 VSS cparasitic c=28f
XCWL11 WL11 VSS cparasitic c=28f
XCWL12 WL12 VSS cparasitic c=28f
XCWL13 WL13 VSS cparasitic c=28f
XCWL14 WL14 VSS cparasitic c=28f
* other columns' control loads
XLPB VDD PRE_B VDD VDD sg13_lv_pmos w=19.5u l=0.13u
XLWPN VSS WPULSE VSS VSS sg13_lv_nmos w=7.5u l=0.13u
XLWPP VDD WPULSE VDD VDD sg13_lv_pmos w=15.0u l=0.13u
XLSEP VDD SAE VDD VDD sg13_lv_pmos w=28.5u l=0.13u
XLSEN VSS SAE VSS VSS sg13_lv_nmos w=48.0u l=0.13u
* start states
.ic v(xc15.q)=0 v(xc15.qb)={vdd} v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)={vdd} v(xc3.qb)=0 v(xc4.q)={vdd} v(xc4.qb)=0
.ic v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)={vdd} v(xc14.qb)=0 v(xw15c0.q)=0 v(xw15c0.qb)={vdd} v(xw15c1.q)={vdd} v(xw15c1.qb)=0
.ic v(xw15c2.q)=0 v(xw15c2.qb)={vdd} v(xw15c3.q)={vdd} v(xw15c3.qb)=0 v(xw15c4.q)=0 v(xw15c4.qb)={vdd}
.ic v(xw15c5.q)={vdd} v(xw15c5.qb)=0 v(xw15c6.q)=0 v(xw15c6.qb)={vdd} v(xw15c7.q)={vdd} v(xw15c7.qb)=0
.ic v(xw15c8.q)=0 v(xw15c8.qb)={vdd} v(xw15c9.q)={vdd} v(xw15c9.qb)=0 v(xw15c10.q)=0 v(xw15c10.qb)={vdd}
.ic v(xw15c11.q)={vdd} v(xw15c11.qb)=0 v(xw15c12.q)=0 v(xw15c12.qb)={vdd} v(xw15c13.q)={vdd} v(xw15c13.qb)=0
.ic v(xw15c14.q)=0 v(xw15c14.qb)={vdd} v(xctrl.act)=0 v(xctrl.actb)={vdd} v(xctrl.done)=0 v(xctrl.done_b)={vdd}
.ic v(xra0.s)=0 v(xra1.s)=0 v(xra2.s)=0 v(xra3.s)=0 v(xrce.s)=0 v(xrwe.s)=0
.ic v(xrd0.s)=0 v(q)={vdd} v(xdo.qb)=0

.control
set num_threads=1
save vdd clk wlen rwl wl15 xrep.rwlf xrep.rcwl xctrl.start_n rdone sae pre_b bl blb wpulse q xrep.rbl xc15.q xc15.qb xwd.gr
tran 100p 82.0n
let vh = 0.5*v(vdd)[0]
let bad = 0
let rerr = 0
* code 0, 7.1 ns
let t_rwl = -1
meas tran t_rwl when v(rwl)=vh rise=1 td=6.8n
let t_rd = -1
meas tran t_rd when v(rdone)=vh rise=1 td=6.8n
let t_wl = -1
meas tran t_wl when v(wl15)=vh rise=1 td=6.8n
let t_sae = -1
meas tran t_sae when v(sae)=vh rise=1 td=6.8n
if (t_rwl < 0) | (t_rd < 0) | (t_wl < 0) | (t_sae < 0)
  let bad = bad + 1
end
let vbl = -1
meas tran vbl find v(bl) at=t_sae
let vblb = -1
meas tran vblb find v(blb) at=t_sae
if (vbl < 0) | (vblb < 0)
  let bad = bad + 1
end
let vq = -1
meas tran vq find v(q) at=12.5n
if vq > vh
  let rerr = rerr + 1
end
let d0 = (t_rd - t_rwl)*1e12
echo "rwl_rdone_c0_ps = $&d0"
let ws = (t_sae - t_wl)*1e12
echo "wl15_sae_c0_ps = $&ws"
let dv = (vblb - vbl)*1e3
echo "dv_code0_mv = $&dv"
let dvc0 = dv
let t_clk = -1
meas tran t_clk when v(clk)=vh rise=1 td=6.8n
let t_en = -1
meas tran t_en when v(wlen)=vh rise=1 td=6.8n
let t_rf = -1
meas tran t_rf when v(xrep.rwlf)=vh rise=1 td=6.8n
let t_pb = -1
meas tran t_pb when v(pre_b)=vh rise=1 td=6.8n
let t_wlf = -1
meas tran t_wlf when v(wl15)=vh fall=1 td=6.8n
let t_pbf = -1
meas tran t_pbf when v(pre_b)=vh fall=1 td=6.8n
if (t_clk < 0) | (t_en < 0) | (t_rf < 0) | (t_pb < 0) | (t_wlf < 0) | (t_pbf < 0)
  let bad = bad + 1
end
let lead = (t_en - t_pb)*1e12
echo "pre_b_lead_ps = $&lead"
let wlpb = (t_pbf - t_wlf)*1e12
echo "wl_off_pre_b_ps = $&wlpb"
let skew = (t_rf - t_wl)*1e12
echo "rwl_skew_ps = $&skew"
let cw = (t_en - t_clk)*1e9
echo "clk_wlen_ns = $&cw"
let c15 = (t_wl - t_clk)*1e9
echo "clk_wl15_ns = $&c15"
let rs = (t_sae - t_rd)*1e12
echo "rdone_sae_ps = $&rs"
echo "t_det_ps = $&rs"
* the lead: reading cells' gate ahead of WL15; START_N's end ahead of RDONE
let t_rc = -1
meas tran t_rc when v(xrep.rcwl)=vh rise=1 td=6.8n
let t_sn = -1
meas tran t_sn when v(xctrl.start_n)=vh rise=1 td=6.8n
if (t_rc < 0) | (t_sn < 0)
  let bad = bad + 1
end
let ld = (t_wl - t_rc)*1e12
echo "lead_ps = $&ld"
let snl = (t_rd - t_sn)*1e12
echo "start_n_lead_ps = $&snl"
* split at RDONE: the replica's share
let vbr = -1
meas tran vbr find v(bl) at=t_rd
let vbbr = -1
meas tran vbbr find v(blb) at=t_rd
if (vbr < 0) | (vbbr < 0)
  let bad = bad + 1
end
let dvr = (vbbr - vbr)*1e3
echo "dv_rdone_c0_mv = $&dvr"
let fl = dv - dvr
echo "floor_c0_mv = $&fl"
* code 1, 13.1 ns
let t_rwl = -1
meas tran t_rwl when v(rwl)=vh rise=1 td=12.8n
let t_rd = -1
meas tran t_rd when v(rdone)=vh rise=1 td=12.8n
let t_wl = -1
meas tran t_wl when v(wl15)=vh rise=1 td=12.8n
let t_sae = -1
meas tran t_sae when v(sae)=vh rise=1 td=12.8n
if (t_rwl < 0) | (t_rd < 0) | (t_wl < 0) | (t_sae < 0)
  let bad = bad + 1
end
let vbl = -1
meas tran vbl find v(bl) at=t_sae
let vblb = -1
meas tran vblb find v(blb) at=t_sae
if (vbl < 0) | (vblb < 0)
  let bad = bad + 1
end
let vq = -1
meas tran vq find v(q) at=18.5n
if vq > vh
  let rerr = rerr + 1
end
let d1 = (t_rd - t_rwl)*1e12
echo "rwl_rdone_c1_ps = $&d1"
let ws = (t_sae - t_wl)*1e12
echo "wl15_sae_c1_ps = $&ws"
let dv = (vblb - vbl)*1e3
echo "dv_code1_mv = $&dv"
let dvc1 = dv
* code 2, 19.1 ns
let t_rwl = -1
meas tran t_rwl when v(rwl)=vh rise=1 td=18.8n
let t_rd = -1
meas tran t_rd when v(rdone)=vh rise=1 td=18.8n
let t_wl = -1
meas tran t_wl when v(wl15)=vh rise=1 td=18.8n
let t_sae = -1
meas tran t_sae when v(sae)=vh rise=1 td=18.8n
if (t_rwl < 0) | (t_rd < 0) | (t_wl < 0) | (t_sae < 0)
  let bad = bad + 1
end
let vbl = -1
meas tran vbl find v(bl) at=t_sae
let vblb = -1
meas tran vblb find v(blb) at=t_sae
if (vbl < 0) | (vblb < 0)
  let bad = bad + 1
end
let vq = -1
meas tran vq find v(q) at=24.5n
if vq > vh
  let rerr = rerr + 1
end
let d2 = (t_rd - t_rwl)*1e12
echo "rwl_rdone_c2_ps = $&d2"
let ws = (t_sae - t_wl)*1e12
echo "wl15_sae_c2_ps = $&ws"
let dv = (vblb - vbl)*1e3
echo "dv_code2_mv = $&dv"
let dvc2 = dv
* lowest bitline at code 2 (the programmed code when code 0 passes)
let blm = -1
meas tran blm min v(bl) from=19.0n to=22.0n
if blm < 0
  let bad = bad + 1
end
echo "bl_min_c2_v = $&blm"
let blmg = (blm - (v(vdd)[0] - 0.6))*1e3
echo "bl_min_c2_margin_mv = $&blmg"
* code 3, 25.1 ns
let t_rwl = -1
meas tran t_rwl when v(rwl)=vh rise=1 td=24.8n
let t_rd = -1
meas tran t_rd when v(rdone)=vh rise=1 td=24.8n
let t_wl = -1
meas tran t_wl when v(wl15)=vh rise=1 td=24.8n
let t_sae = -1
meas tran t_sae when v(sae)=vh rise=1 td=24.8n
if (t_rwl < 0) | (t_rd < 0) | (t_wl < 0) | (t_sae < 0)
  let bad = bad + 1
end
let vbl = -1
meas tran vbl find v(bl) at=t_sae
let vblb = -1
meas tran vblb find v(blb) at=t_sae
if (vbl < 0) | (vblb < 0)
  let bad = bad + 1
end
let vq = -1
meas tran vq find v(q) at=30.5n
if vq > vh
  let rerr = rerr + 1
end
let d3 = (t_rd - t_rwl)*1e12
echo "rwl_rdone_c3_ps = $&d3"
let ws = (t_sae - t_wl)*1e12
echo "wl15_sae_c3_ps = $&ws"
let dv = (vblb - vbl)*1e3
echo "dv_code3_mv = $&dv"
let dvc3 = dv
* code 4, 31.1 ns
let t_rwl = -1
meas tran t_rwl when v(rwl)=vh rise=1 td=30.8n
let t_rd = -1
meas tran t_rd when v(rdone)=vh rise=1 td=30.8n
let t_wl = -1
meas tran t_wl when v(wl15)=vh rise=1 td=30.8n
let t_sae = -1
meas tran t_sae when v(sae)=vh rise=1 td=30.8n
if (t_rwl < 0) | (t_rd < 0) | (t_wl < 0) | (t_sae < 0)
  let bad = bad + 1
end
let vbl = -1
meas tran vbl find v(bl) at=t_sae
let vblb = -1
meas tran vblb find v(blb) at=t_sae
if (vbl < 0) | (vblb < 0)
  let bad = bad + 1
end
let vq = -1
meas tran vq find v(q) at=36.5n
if vq > vh
  let rerr = rerr + 1
end
let d4 = (t_rd - t_rwl)*1e12
echo "rwl_rdone_c4_ps = $&d4"
let ws = (t_sae - t_wl)*1e12
echo "wl15_sae_c4_ps = $&ws"
let dv = (vblb - vbl)*1e3
echo "dv_code4_mv = $&dv"
let dvc4 = dv
* code 5, 37.1 ns
let t_rwl = -1
meas tran t_rwl when v(rwl)=vh rise=1 td=36.8n
let t_rd = -1
meas tran t_rd when v(rdone)=vh rise=1 td=36.8n
let t_wl = -1
meas tran t_wl when v(wl15)=vh rise=1 td=36.8n
let t_sae = -1
meas tran t_sae when v(sae)=vh rise=1 td=36.8n
if (t_rwl < 0) | (t_rd < 0) | (t_wl < 0) | (t_sae < 0)
  let bad = bad + 1
end
let vbl = -1
meas tran vbl find v(bl) at=t_sae
let vblb = -1
meas tran vblb find v(blb) at=t_sae
if (vbl < 0) | (vblb < 0)
  let bad = bad + 1
end
let vq = -1
meas tran vq find v(q) at=42.5n
if vq > vh
  let rerr = rerr + 1
end
let d5 = (t_rd - t_rwl)*1e12
echo "rwl_rdone_c5_ps = $&d5"
let ws = (t_sae - t_wl)*1e12
echo "wl15_sae_c5_ps = $&ws"
let dv = (vblb - vbl)*1e3
echo "dv_code5_mv = $&dv"
let dvc5 = dv
* code 6, 43.1 ns
let t_rwl = -1
meas tran t_rwl when v(rwl)=vh rise=1 td=42.8n
let t_rd = -1
meas tran t_rd when v(rdone)=vh rise=1 td=42.8n
let t_wl = -1
meas tran t_wl when v(wl15)=vh rise=1 td=42.8n
let t_sae = -1
meas tran t_sae when v(sae)=vh rise=1 td=42.8n
if (t_rwl < 0) | (t_rd < 0) | (t_wl < 0) | (t_sae < 0)
  let bad = bad + 1
end
let vbl = -1
meas tran vbl find v(bl) at=t_sae
let vblb = -1
meas tran vblb find v(blb) at=t_sae
if (vbl < 0) | (vblb < 0)
  let bad = bad + 1
end
let vq = -1
meas tran vq find v(q) at=48.5n
if vq > vh
  let rerr = rerr + 1
end
let d6 = (t_rd - t_rwl)*1e12
echo "rwl_rdone_c6_ps = $&d6"
let ws = (t_sae - t_wl)*1e12
echo "wl15_sae_c6_ps = $&ws"
let dv = (vblb - vbl)*1e3
echo "dv_code6_mv = $&dv"
let dvc6 = dv
* code 7, 49.1 ns
let t_rwl = -1
meas tran t_rwl when v(rwl)=vh rise=1 td=48.8n
let t_rd = -1
meas tran t_rd when v(rdone)=vh rise=1 td=48.8n
let t_wl = -1
meas tran t_wl when v(wl15)=vh rise=1 td=48.8n
let t_sae = -1
meas tran t_sae when v(sae)=vh rise=1 td=48.8n
if (t_rwl < 0) | (t_rd < 0) | (t_wl < 0) | (t_sae < 0)
  let bad = bad + 1
end
let vbl = -1
meas tran vbl find v(bl) at=t_sae
let vblb = -1
meas tran vblb find v(blb) at=t_sae
if (vbl < 0) | (vblb < 0)
  let bad = bad + 1
end
let vq = -1
meas tran vq find v(q) at=54.5n
if vq > vh
  let rerr = rerr + 1
end
let d7 = (t_rd - t_rwl)*1e12
echo "rwl_rdone_c7_ps = $&d7"
let ws = (t_sae - t_wl)*1e12
echo "wl15_sae_c7_ps = $&ws"
let dv = (vblb - vbl)*1e3
echo "dv_code7_mv = $&dv"
let dvc7 = dv
let smin = 1e6
let smax = -1e6
let st = d1 - d0
if st < smin
  let smin = st
end
if st > smax
  let smax = st
end
let st = d2 - d1
if st < smin
  let smin = st
end
if st > smax
  let smax = st
end
let st = d3 - d2
if st < smin
  let smin = st
end
if st > smax
  let smax = st
end
let st = d4 - d3
if st < smin
  let smin = st
end
if st > smax
  let smax = st
end
let st = d5 - d4
if st < smin
  let smin = st
end
if st > smax
  let smax = st
end
let st = d6 - d5
if st < smin
  let smin = st
end
if st > smax
  let smax = st
end
let st = d7 - d6
if st < smin
  let smin = st
end
if st > smax
  let smax = st
end
echo "trim_step_min_ps = $&smin"
echo "trim_step_max_ps = $&smax"
* steps over mean step
let smean = (d7 - d0) / 7
if smean > 0
  let rmin = smin / smean
  let rmax = smax / smean
  echo "trim_step_mean_ps = $&smean"
  echo "trim_step_min_ratio = $&rmin"
  echo "trim_step_max_ratio = $&rmax"
else
  echo "error: the RWL to RDONE delay does not rise from code 0 to code 7"
  let bad = bad + 1
end
* split steps between codes
let vmin = 1e6
let vst = dvc1 - dvc0
if vst < vmin
  let vmin = vst
end
let vst = dvc2 - dvc1
if vst < vmin
  let vmin = vst
end
let vst = dvc3 - dvc2
if vst < vmin
  let vmin = vst
end
let vst = dvc4 - dvc3
if vst < vmin
  let vmin = vst
end
let vst = dvc5 - dvc4
if vst < vmin
  let vmin = vst
end
let vst = dvc6 - dvc5
if vst < vmin
  let vmin = vst
end
let vst = dvc7 - dvc6
if vst < vmin
  let vmin = vst
end
echo "dv_step_min_mv = $&vmin"
* codes 0 to 2
let vlow = dvc1 - dvc0
let vst = dvc2 - dvc1
if vst < vlow
  let vlow = vst
end
echo "dv_step_low_mv = $&vlow"
let vmean = (dvc7 - dvc0) / 7
echo "dv_step_mean_mv = $&vmean"
* write 1, code 0
let wd = v(xc15.q) - v(xc15.qb)
let t_wl = -1
meas tran t_wl when v(wl15)=vh rise=1 td=54.8n
let t_wlf = -1
meas tran t_wlf when v(wl15)=vh fall=1 td=54.8n
let t_fl = -1
meas tran t_fl when wd=0 rise=1 td=54.8n
let t_gf = -1
meas tran t_gf when v(xwd.gr)=vh fall=1 td=54.8n
let t_pbf = -1
meas tran t_pbf when v(pre_b)=vh fall=1 td=54.8n
let t_wp = -1
meas tran t_wp when v(wpulse)=vh rise=1 td=54.8n
if (t_wl < 0) | (t_wlf < 0) | (t_gf < 0) | (t_pbf < 0) | (t_wp < 0)
  let bad = bad + 1
end
let wok = 0
if (t_fl > t_wl) & (t_fl < 60.8n)
  let wok = 1
end
let vwd = -1
meas tran vwd find wd at=60.8n
if vwd < vh
  let wok = 0
end
let wpw = (t_wlf - t_wl)*1e12
echo "write_wl_pulse_ps = $&wpw"
let wfl = (t_fl - t_wl)*1e12
if wok < 1
  let wfl = 1e6
end
echo "write_flip_ps = $&wfl"
let wmg = wpw - wfl
echo "write_margin_ps = $&wmg"
echo "write_ok = $&wok"
let wwr = wpw / wfl
echo "write_width_ratio = $&wwr"
let wpl = (t_wl - t_wp)*1e12
echo "wpulse_lead_ps = $&wpl"
let gpb = (t_pbf - t_gf)*1e12
echo "wgate_off_pre_b_ps = $&gpb"
* read, CLK held high
let t_en = -1
meas tran t_en when v(wlen)=vh rise=1 from=60.8n to=75.0n
let t_sae = -1
meas tran t_sae when v(sae)=vh rise=1 from=60.8n to=75.0n
if (t_en < 0) | (t_sae < 0)
  let bad = bad + 1
end
* restart count
let rst = 0
let mx = -1
meas tran mx max v(wlen) from=66.0n to=67.0n
if mx > vh
  let rst = rst + 1
end
let mx = -1
meas tran mx max v(sae) from=66.0n to=67.0n
if mx > vh
  let rst = rst + 1
end
let mx = -1
meas tran mx max v(wlen) from=67.0n to=68.0n
if mx > vh
  let rst = rst + 1
end
let mx = -1
meas tran mx max v(sae) from=67.0n to=68.0n
if mx > vh
  let rst = rst + 1
end
let mx = -1
meas tran mx max v(wlen) from=68.0n to=69.0n
if mx > vh
  let rst = rst + 1
end
let mx = -1
meas tran mx max v(sae) from=68.0n to=69.0n
if mx > vh
  let rst = rst + 1
end
let mx = -1
meas tran mx max v(wlen) from=69.0n to=70.0n
if mx > vh
  let rst = rst + 1
end
let mx = -1
meas tran mx max v(sae) from=69.0n to=70.0n
if mx > vh
  let rst = rst + 1
end
let mx = -1
meas tran mx max v(wlen) from=70.0n to=71.0n
if mx > vh
  let rst = rst + 1
end
let mx = -1
meas tran mx max v(sae) from=70.0n to=71.0n
if mx > vh
  let rst = rst + 1
end
let mx = -1
meas tran mx max v(wlen) from=71.0n to=72.0n
if mx > vh
  let rst = rst + 1
end
let mx = -1
meas tran mx max v(sae) from=71.0n to=72.0n
if mx > vh
  let rst = rst + 1
end
let mx = -1
meas tran mx max v(wlen) from=72.0n to=73.0n
if mx > vh
  let rst = rst + 1
end
let mx = -1
meas tran mx max v(sae) from=72.0n to=73.0n
if mx > vh
  let rst = rst + 1
end
let mx = -1
meas tran mx max v(wlen) from=73.0n to=74.0n
if mx > vh
  let rst = rst + 1
end
let mx = -1
meas tran mx max v(sae) from=73.0n to=74.0n
if mx > vh
  let rst = rst + 1
end
let mx = -1
meas tran mx max v(wlen) from=74.0n to=75.0n
if mx > vh
  let rst = rst + 1
end
let mx = -1
meas tran mx max v(sae) from=74.0n to=75.0n
if mx > vh
  let rst = rst + 1
end
echo "restart_count = $&rst"
let vq = -1
meas tran vq find v(q) at=74.8n
if vq < vh
  let rerr = rerr + 1
end
let vq = -1
meas tran vq find v(q) at=81.8n
if vq < vh
  let rerr = rerr + 1
end
let t_en = -1
meas tran t_en when v(wlen)=vh rise=1 from=77.8n to=81.0n
if t_en < 0
  let bad = bad + 1
end
* code 0, reading 1: the split on the other side
let t_sae = -1
meas tran t_sae when v(sae)=vh rise=1 from=77.8n to=81.0n
if t_sae < 0
  let bad = bad + 1
end
let vbl = -1
meas tran vbl find v(bl) at=t_sae
let vblb = -1
meas tran vblb find v(blb) at=t_sae
if (vbl < 0) | (vblb < 0)
  let bad = bad + 1
end
let dv = (vbl - vblb)*1e3
echo "dv_code0_read1_mv = $&dv"
echo "read_errors = $&rerr"
if bad > 0
  echo "error: $&bad measures failed"
  quit 1
end
.endc
.end
