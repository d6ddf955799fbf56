Katmar decoder bench: registers, ctrl and decoder into 16 loaded wordlines, replica closing each cycle
* Seven cycles: words 0, 15, 5, 10, 15, then a no-op (CE = 0) with the address moved to 3, then 12.
* Each address (and CE) is set 200 ps before its CLK rise (the setup budget) and turned to its
* complement 100 ps after it (the hold budget), so a register that misses setup or hold opens a
* wrong row. WL15 carries 16 katmar_bitcell (bit lines held at VDD) and 8 fF of wire; the other
* rows carry 14 fF (32 access gates, 0.19 fF each from a charge measurement at ss_cold, and 8 fF of
* wire). TRIM is tied to code 2. The control outputs carry the 16 columns' gates (their wire,
* 8 fF a net, is inside katmar_ctrl): PRE_B 16 precharge cells (16 x 1.3 um PMOS), WPULSE 16
* write-driver input inverters (16 x 0.5u NMOS, 16 x 1.0u PMOS), SAE 16 SAs (per SA 1.9 um of
* PMOS with source and drain at VDD, 3.2 um of NMOS with source and drain at VSS).
* Figures: clk_wlen_ns and clk_wl15_ns (CLK 50% at the registers to WLEN, to WL15 50%, word 0 ->
* word 15), wl_wrong (wordline-cycles in which a row other than the addressed one passed VDD/4,
* or any row in the no-op), wl_missing (addressed rows that did not pass 0.9 VDD), wl_other_max_mv
* (highest level of a row that should have stayed low), addr_wlen_min_ps (over the cycles that
* open a row, WLEN 50% rise minus the last 50% crossing of the eight address literals at the
* predecoder inputs, A0..A3 and their complements: must stay positive, no row opens on the old
* address).
.options method=gear reltol=1e-4
VDD VDD 0 {vdd}
VSS VSS 0 0
* ---- stimulus: PWL sources through kit std-cell buffers, 100 ps edges
VCLK CLKS 0 PWL(0 0 1.0n 0 1.1n {vdd} 4.0n {vdd} 4.1n 0 7.0n 0 7.1n {vdd} 10.0n {vdd} 10.1n 0 13.0n 0 13.1n {vdd} 16.0n {vdd} 16.1n 0 19.0n 0 19.1n {vdd} 22.0n {vdd} 22.1n 0 25.0n 0 25.1n {vdd} 28.0n {vdd} 28.1n 0 31.0n 0 31.1n {vdd} 34.0n {vdd} 34.1n 0 37.0n 0 37.1n {vdd} 40.0n {vdd} 40.1n 0)
XBCLK CLK CLKS VDD VSS sg13g2_buf_2
VA0 A0S 0 PWL(0 {vdd} 0.75n {vdd} 0.85n 0 1.05n 0 1.15n {vdd} 7.05n {vdd} 7.15n 0 12.75n 0 12.85n {vdd} 13.05n {vdd} 13.15n 0 19.05n 0 19.15n {vdd} 25.05n {vdd} 25.15n 0 30.75n 0 30.85n {vdd} 31.05n {vdd} 31.15n 0 37.05n 0 37.15n {vdd})
XBA0 A0D A0S VDD VSS sg13g2_buf_2
VA1 A1S 0 PWL(0 {vdd} 0.75n {vdd} 0.85n 0 1.05n 0 1.15n {vdd} 7.05n {vdd} 7.15n 0 13.05n 0 13.15n {vdd} 19.05n {vdd} 19.15n 0 24.75n 0 24.85n {vdd} 25.05n {vdd} 25.15n 0 30.75n 0 30.85n {vdd} 31.05n {vdd} 31.15n 0 37.05n 0 37.15n {vdd})
XBA1 A1D A1S VDD VSS sg13g2_buf_2
VA2 A2S 0 PWL(0 {vdd} 0.75n {vdd} 0.85n 0 1.05n 0 1.15n {vdd} 7.05n {vdd} 7.15n 0 12.75n 0 12.85n {vdd} 13.05n {vdd} 13.15n 0 19.05n 0 19.15n {vdd} 25.05n {vdd} 25.15n 0 31.05n 0 31.15n {vdd} 37.05n {vdd} 37.15n 0)
XBA2 A2D A2S VDD VSS sg13g2_buf_2
VA3 A3S 0 PWL(0 {vdd} 0.75n {vdd} 0.85n 0 1.05n 0 1.15n {vdd} 7.05n {vdd} 7.15n 0 13.05n 0 13.15n {vdd} 19.05n {vdd} 19.15n 0 24.75n 0 24.85n {vdd} 25.05n {vdd} 25.15n 0 31.05n 0 31.15n {vdd} 37.05n {vdd} 37.15n 0)
XBA3 A3D A3S VDD VSS sg13g2_buf_2
VCE CES 0 PWL(0 0 0.75n 0 0.85n {vdd} 1.05n {vdd} 1.15n 0 6.75n 0 6.85n {vdd} 7.05n {vdd} 7.15n 0 12.75n 0 12.85n {vdd} 13.05n {vdd} 13.15n 0 18.75n 0 18.85n {vdd} 19.05n {vdd} 19.15n 0 24.75n 0 24.85n {vdd} 25.05n {vdd} 25.15n 0 31.05n 0 31.15n {vdd} 37.05n {vdd} 37.15n 0)
XBCE CED CES VDD VSS sg13g2_buf_2
XTWE WES VDD VSS sg13g2_tielo
XBWE WED WES VDD VSS sg13g2_buf_2
XTT0 TRIM0 VDD VSS sg13g2_tielo
XTT1 TRIM1 VDD VSS sg13g2_tiehi
XTT2 TRIM2 VDD VSS sg13g2_tielo
* ---- registers, ctrl, decoder, replica
XRA0 A0D CLK A0 VDD VSS katmar_reg
XRA1 A1D CLK A1 VDD VSS katmar_reg
XRA2 A2D CLK A2 VDD VSS katmar_reg
XRA3 A3D CLK A3 VDD VSS katmar_reg
XRCE CED CLK CE VDD VSS katmar_reg
XRWE WED CLK WE VDD VSS katmar_reg
XCTRL CLK CE WE RDONE PRE_B WLEN RWL SAE WPULSE VDD VSS katmar_ctrl
XDEC A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS katmar_decoder
XREP RWL TRIM0 TRIM1 TRIM2 PRE_B RDONE VDD VSS katmar_replica
* ---- wordline loads: the far row fully, the others lumped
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
XW15C15 VDD VDD WL15 VDD VSS katmar_bitcell
XCWL15 WL15 VSS cparasitic c=8f
XCWL0 WL0 VSS cparasitic c=14f
XCWL1 WL1 VSS cparasitic c=14f
XCWL2 WL2 VSS cparasitic c=14f
XCWL3 WL3 VSS cparasitic c=14f
XCWL4 WL4 VSS cparasitic c=14f
XCWL5 WL5 VSS cparasitic c=14f
XCWL6 WL6 VSS cparasitic c=14f
XCWL7 WL7 VSS cparasitic c=14f
XCWL8 WL8 VSS cparasitic c=14f
XCWL9 WL9 VSS cparasitic c=14f
XCWL10 WL10 VSS cparasitic c=14f
XCWL11 WL11 VSS cparasitic c=14f
XCWL12 WL12 VSS cparasitic c=14f
XCWL13 WL13 VSS cparasitic c=14f
XCWL14 WL14 VSS cparasitic c=14f
* ---- loads of the control outputs
XLPB VDD PRE_B VDD VDD sg13_lv_pmos w=20.8u l=0.13u
XLWPN VSS WPULSE VSS VSS sg13_lv_nmos w=8.0u l=0.13u
XLWPP VDD WPULSE VDD VDD sg13_lv_pmos w=16.0u l=0.13u
XLSEP VDD SAE VDD VDD sg13_lv_pmos w=30.4u l=0.13u
XLSEN VSS SAE VSS VSS sg13_lv_nmos w=51.2u l=0.13u
.ic v(xw15c0.q)=0 v(xw15c0.qb)={vdd} v(xw15c1.q)={vdd} v(xw15c1.qb)=0 v(xw15c2.q)=0 v(xw15c2.qb)={vdd}
.ic v(xw15c3.q)={vdd} v(xw15c3.qb)=0 v(xw15c4.q)=0 v(xw15c4.qb)={vdd} v(xw15c5.q)={vdd} v(xw15c5.qb)=0
.ic v(xw15c6.q)=0 v(xw15c6.qb)={vdd} v(xw15c7.q)={vdd} v(xw15c7.qb)=0 v(xw15c8.q)=0 v(xw15c8.qb)={vdd}
.ic v(xw15c9.q)={vdd} v(xw15c9.qb)=0 v(xw15c10.q)=0 v(xw15c10.qb)={vdd} v(xw15c11.q)={vdd} v(xw15c11.qb)=0
.ic v(xw15c12.q)=0 v(xw15c12.qb)={vdd} v(xw15c13.q)={vdd} v(xw15c13.qb)=0 v(xw15c14.q)=0 v(xw15c14.qb)={vdd}
.ic v(xw15c15.q)={vdd} v(xw15c15.qb)=0 v(xctrl.act)=0 v(xctrl.actb)={vdd} v(xctrl.done)=0 v(xctrl.done_b)={vdd}
.ic v(xra0.s)=0 v(xra1.s)=0 v(xra2.s)=0 v(xra3.s)=0 v(xrce.s)=0 v(xrwe.s)=0
.control
set num_threads=1
save vdd clk wlen a0 a1 a2 a3 xdec.a0b xdec.a1b xdec.a2b xdec.a3b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
tran 5p 43.0n
let vh = 0.5*v(vdd)[0]
let vq = 0.25*v(vdd)[0]
let v9 = 0.9*v(vdd)[0]
let bad = 0
let wrong = 0
let missing = 0
let omax = 0
* cycle 0: word 0, CE = 1
let m = -1
meas tran m max v(wl0) from=1.0n to=6.7n
if m < -0.5
  let bad = bad + 1
end
if m < v9
  let missing = missing + 1
end
let m = -1
meas tran m max v(wl1) from=1.0n to=6.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl2) from=1.0n to=6.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl3) from=1.0n to=6.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl4) from=1.0n to=6.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl5) from=1.0n to=6.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl6) from=1.0n to=6.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl7) from=1.0n to=6.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl8) from=1.0n to=6.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl9) from=1.0n to=6.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl10) from=1.0n to=6.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl11) from=1.0n to=6.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl12) from=1.0n to=6.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl13) from=1.0n to=6.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl14) from=1.0n to=6.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl15) from=1.0n to=6.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
* cycle 1: word 15, CE = 1
let m = -1
meas tran m max v(wl0) from=7.0n to=12.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl1) from=7.0n to=12.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl2) from=7.0n to=12.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl3) from=7.0n to=12.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl4) from=7.0n to=12.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl5) from=7.0n to=12.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl6) from=7.0n to=12.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl7) from=7.0n to=12.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl8) from=7.0n to=12.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl9) from=7.0n to=12.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl10) from=7.0n to=12.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl11) from=7.0n to=12.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl12) from=7.0n to=12.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl13) from=7.0n to=12.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl14) from=7.0n to=12.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl15) from=7.0n to=12.7n
if m < -0.5
  let bad = bad + 1
end
if m < v9
  let missing = missing + 1
end
let t_clk = -1
let t_en = -1
let t_wl = -1
meas tran t_clk when v(clk)=vh rise=1 td=6.7n
meas tran t_en when v(wlen)=vh rise=1 td=6.7n
meas tran t_wl when v(wl15)=vh rise=1 td=6.7n
if (t_clk < 0) | (t_en < 0) | (t_wl < 0)
  let bad = bad + 1
end
let cw = (t_en - t_clk)*1e9
echo "clk_wlen_ns = $&cw"
let c15 = (t_wl - t_clk)*1e9
echo "clk_wl15_ns = $&c15"
* cycle 2: word 5, CE = 1
let m = -1
meas tran m max v(wl0) from=13.0n to=18.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl1) from=13.0n to=18.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl2) from=13.0n to=18.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl3) from=13.0n to=18.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl4) from=13.0n to=18.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl5) from=13.0n to=18.7n
if m < -0.5
  let bad = bad + 1
end
if m < v9
  let missing = missing + 1
end
let m = -1
meas tran m max v(wl6) from=13.0n to=18.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl7) from=13.0n to=18.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl8) from=13.0n to=18.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl9) from=13.0n to=18.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl10) from=13.0n to=18.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl11) from=13.0n to=18.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl12) from=13.0n to=18.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl13) from=13.0n to=18.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl14) from=13.0n to=18.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl15) from=13.0n to=18.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
* cycle 3: word 10, CE = 1
let m = -1
meas tran m max v(wl0) from=19.0n to=24.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl1) from=19.0n to=24.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl2) from=19.0n to=24.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl3) from=19.0n to=24.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl4) from=19.0n to=24.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl5) from=19.0n to=24.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl6) from=19.0n to=24.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl7) from=19.0n to=24.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl8) from=19.0n to=24.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl9) from=19.0n to=24.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl10) from=19.0n to=24.7n
if m < -0.5
  let bad = bad + 1
end
if m < v9
  let missing = missing + 1
end
let m = -1
meas tran m max v(wl11) from=19.0n to=24.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl12) from=19.0n to=24.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl13) from=19.0n to=24.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl14) from=19.0n to=24.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl15) from=19.0n to=24.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
* cycle 4: word 15, CE = 1
let m = -1
meas tran m max v(wl0) from=25.0n to=30.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl1) from=25.0n to=30.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl2) from=25.0n to=30.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl3) from=25.0n to=30.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl4) from=25.0n to=30.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl5) from=25.0n to=30.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl6) from=25.0n to=30.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl7) from=25.0n to=30.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl8) from=25.0n to=30.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl9) from=25.0n to=30.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl10) from=25.0n to=30.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl11) from=25.0n to=30.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl12) from=25.0n to=30.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl13) from=25.0n to=30.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl14) from=25.0n to=30.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl15) from=25.0n to=30.7n
if m < -0.5
  let bad = bad + 1
end
if m < v9
  let missing = missing + 1
end
* cycle 5: word 3, CE = 0
let m = -1
meas tran m max v(wl0) from=31.0n to=36.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl1) from=31.0n to=36.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl2) from=31.0n to=36.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl3) from=31.0n to=36.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl4) from=31.0n to=36.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl5) from=31.0n to=36.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl6) from=31.0n to=36.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl7) from=31.0n to=36.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl8) from=31.0n to=36.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl9) from=31.0n to=36.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl10) from=31.0n to=36.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl11) from=31.0n to=36.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl12) from=31.0n to=36.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl13) from=31.0n to=36.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl14) from=31.0n to=36.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl15) from=31.0n to=36.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
* cycle 6: word 12, CE = 1
let m = -1
meas tran m max v(wl0) from=37.0n to=42.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl1) from=37.0n to=42.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl2) from=37.0n to=42.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl3) from=37.0n to=42.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl4) from=37.0n to=42.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl5) from=37.0n to=42.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl6) from=37.0n to=42.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl7) from=37.0n to=42.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl8) from=37.0n to=42.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl9) from=37.0n to=42.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl10) from=37.0n to=42.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl11) from=37.0n to=42.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl12) from=37.0n to=42.7n
if m < -0.5
  let bad = bad + 1
end
if m < v9
  let missing = missing + 1
end
let m = -1
meas tran m max v(wl13) from=37.0n to=42.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl14) from=37.0n to=42.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
let m = -1
meas tran m max v(wl15) from=37.0n to=42.7n
if m < -0.5
  let bad = bad + 1
end
if m > vq
  let wrong = wrong + 1
end
if m > omax
  let omax = m
end
* address literals to WLEN: cycles 0..4 and 6 open a row (cycle 5 is the no-op); a literal
* whose level differs at the two ends of the window crossed VDD/2 in it, and its last crossing
* counts
let amin = 1e6
let ncy = 0
let t_en = -1
meas tran t_en when v(wlen)=vh rise=1 from=1.0n to=3.5n
if t_en < 0
  let bad = bad + 1
end
let tl = -1
let va = -1
meas tran va find v(a0) at=1.0n
let vb = -1
meas tran vb find v(a0) at=3.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a0)=vh cross=last from=1.0n to=3.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(a1) at=1.0n
let vb = -1
meas tran vb find v(a1) at=3.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a1)=vh cross=last from=1.0n to=3.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(a2) at=1.0n
let vb = -1
meas tran vb find v(a2) at=3.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a2)=vh cross=last from=1.0n to=3.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(a3) at=1.0n
let vb = -1
meas tran vb find v(a3) at=3.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a3)=vh cross=last from=1.0n to=3.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a0b) at=1.0n
let vb = -1
meas tran vb find v(xdec.a0b) at=3.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a0b)=vh cross=last from=1.0n to=3.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a1b) at=1.0n
let vb = -1
meas tran vb find v(xdec.a1b) at=3.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a1b)=vh cross=last from=1.0n to=3.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a2b) at=1.0n
let vb = -1
meas tran vb find v(xdec.a2b) at=3.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a2b)=vh cross=last from=1.0n to=3.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a3b) at=1.0n
let vb = -1
meas tran vb find v(xdec.a3b) at=3.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a3b)=vh cross=last from=1.0n to=3.5n
  if tx > tl
    let tl = tx
  end
end
if tl > 0
  let mg = (t_en - tl)*1e12
  let ncy = ncy + 1
  if mg < amin
    let amin = mg
  end
end
let t_en = -1
meas tran t_en when v(wlen)=vh rise=1 from=7.0n to=9.5n
if t_en < 0
  let bad = bad + 1
end
let tl = -1
let va = -1
meas tran va find v(a0) at=7.0n
let vb = -1
meas tran vb find v(a0) at=9.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a0)=vh cross=last from=7.0n to=9.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(a1) at=7.0n
let vb = -1
meas tran vb find v(a1) at=9.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a1)=vh cross=last from=7.0n to=9.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(a2) at=7.0n
let vb = -1
meas tran vb find v(a2) at=9.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a2)=vh cross=last from=7.0n to=9.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(a3) at=7.0n
let vb = -1
meas tran vb find v(a3) at=9.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a3)=vh cross=last from=7.0n to=9.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a0b) at=7.0n
let vb = -1
meas tran vb find v(xdec.a0b) at=9.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a0b)=vh cross=last from=7.0n to=9.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a1b) at=7.0n
let vb = -1
meas tran vb find v(xdec.a1b) at=9.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a1b)=vh cross=last from=7.0n to=9.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a2b) at=7.0n
let vb = -1
meas tran vb find v(xdec.a2b) at=9.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a2b)=vh cross=last from=7.0n to=9.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a3b) at=7.0n
let vb = -1
meas tran vb find v(xdec.a3b) at=9.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a3b)=vh cross=last from=7.0n to=9.5n
  if tx > tl
    let tl = tx
  end
end
if tl > 0
  let mg = (t_en - tl)*1e12
  let ncy = ncy + 1
  if mg < amin
    let amin = mg
  end
end
let t_en = -1
meas tran t_en when v(wlen)=vh rise=1 from=13.0n to=15.5n
if t_en < 0
  let bad = bad + 1
end
let tl = -1
let va = -1
meas tran va find v(a0) at=13.0n
let vb = -1
meas tran vb find v(a0) at=15.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a0)=vh cross=last from=13.0n to=15.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(a1) at=13.0n
let vb = -1
meas tran vb find v(a1) at=15.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a1)=vh cross=last from=13.0n to=15.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(a2) at=13.0n
let vb = -1
meas tran vb find v(a2) at=15.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a2)=vh cross=last from=13.0n to=15.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(a3) at=13.0n
let vb = -1
meas tran vb find v(a3) at=15.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a3)=vh cross=last from=13.0n to=15.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a0b) at=13.0n
let vb = -1
meas tran vb find v(xdec.a0b) at=15.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a0b)=vh cross=last from=13.0n to=15.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a1b) at=13.0n
let vb = -1
meas tran vb find v(xdec.a1b) at=15.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a1b)=vh cross=last from=13.0n to=15.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a2b) at=13.0n
let vb = -1
meas tran vb find v(xdec.a2b) at=15.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a2b)=vh cross=last from=13.0n to=15.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a3b) at=13.0n
let vb = -1
meas tran vb find v(xdec.a3b) at=15.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a3b)=vh cross=last from=13.0n to=15.5n
  if tx > tl
    let tl = tx
  end
end
if tl > 0
  let mg = (t_en - tl)*1e12
  let ncy = ncy + 1
  if mg < amin
    let amin = mg
  end
end
let t_en = -1
meas tran t_en when v(wlen)=vh rise=1 from=19.0n to=21.5n
if t_en < 0
  let bad = bad + 1
end
let tl = -1
let va = -1
meas tran va find v(a0) at=19.0n
let vb = -1
meas tran vb find v(a0) at=21.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a0)=vh cross=last from=19.0n to=21.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(a1) at=19.0n
let vb = -1
meas tran vb find v(a1) at=21.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a1)=vh cross=last from=19.0n to=21.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(a2) at=19.0n
let vb = -1
meas tran vb find v(a2) at=21.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a2)=vh cross=last from=19.0n to=21.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(a3) at=19.0n
let vb = -1
meas tran vb find v(a3) at=21.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a3)=vh cross=last from=19.0n to=21.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a0b) at=19.0n
let vb = -1
meas tran vb find v(xdec.a0b) at=21.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a0b)=vh cross=last from=19.0n to=21.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a1b) at=19.0n
let vb = -1
meas tran vb find v(xdec.a1b) at=21.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a1b)=vh cross=last from=19.0n to=21.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a2b) at=19.0n
let vb = -1
meas tran vb find v(xdec.a2b) at=21.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a2b)=vh cross=last from=19.0n to=21.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a3b) at=19.0n
let vb = -1
meas tran vb find v(xdec.a3b) at=21.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a3b)=vh cross=last from=19.0n to=21.5n
  if tx > tl
    let tl = tx
  end
end
if tl > 0
  let mg = (t_en - tl)*1e12
  let ncy = ncy + 1
  if mg < amin
    let amin = mg
  end
end
let t_en = -1
meas tran t_en when v(wlen)=vh rise=1 from=25.0n to=27.5n
if t_en < 0
  let bad = bad + 1
end
let tl = -1
let va = -1
meas tran va find v(a0) at=25.0n
let vb = -1
meas tran vb find v(a0) at=27.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a0)=vh cross=last from=25.0n to=27.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(a1) at=25.0n
let vb = -1
meas tran vb find v(a1) at=27.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a1)=vh cross=last from=25.0n to=27.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(a2) at=25.0n
let vb = -1
meas tran vb find v(a2) at=27.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a2)=vh cross=last from=25.0n to=27.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(a3) at=25.0n
let vb = -1
meas tran vb find v(a3) at=27.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a3)=vh cross=last from=25.0n to=27.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a0b) at=25.0n
let vb = -1
meas tran vb find v(xdec.a0b) at=27.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a0b)=vh cross=last from=25.0n to=27.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a1b) at=25.0n
let vb = -1
meas tran vb find v(xdec.a1b) at=27.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a1b)=vh cross=last from=25.0n to=27.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a2b) at=25.0n
let vb = -1
meas tran vb find v(xdec.a2b) at=27.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a2b)=vh cross=last from=25.0n to=27.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a3b) at=25.0n
let vb = -1
meas tran vb find v(xdec.a3b) at=27.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a3b)=vh cross=last from=25.0n to=27.5n
  if tx > tl
    let tl = tx
  end
end
if tl > 0
  let mg = (t_en - tl)*1e12
  let ncy = ncy + 1
  if mg < amin
    let amin = mg
  end
end
let t_en = -1
meas tran t_en when v(wlen)=vh rise=1 from=37.0n to=39.5n
if t_en < 0
  let bad = bad + 1
end
let tl = -1
let va = -1
meas tran va find v(a0) at=37.0n
let vb = -1
meas tran vb find v(a0) at=39.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a0)=vh cross=last from=37.0n to=39.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(a1) at=37.0n
let vb = -1
meas tran vb find v(a1) at=39.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a1)=vh cross=last from=37.0n to=39.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(a2) at=37.0n
let vb = -1
meas tran vb find v(a2) at=39.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a2)=vh cross=last from=37.0n to=39.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(a3) at=37.0n
let vb = -1
meas tran vb find v(a3) at=39.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(a3)=vh cross=last from=37.0n to=39.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a0b) at=37.0n
let vb = -1
meas tran vb find v(xdec.a0b) at=39.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a0b)=vh cross=last from=37.0n to=39.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a1b) at=37.0n
let vb = -1
meas tran vb find v(xdec.a1b) at=39.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a1b)=vh cross=last from=37.0n to=39.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a2b) at=37.0n
let vb = -1
meas tran vb find v(xdec.a2b) at=39.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a2b)=vh cross=last from=37.0n to=39.5n
  if tx > tl
    let tl = tx
  end
end
let va = -1
meas tran va find v(xdec.a3b) at=37.0n
let vb = -1
meas tran vb find v(xdec.a3b) at=39.5n
if ((va - vh)*(vb - vh)) < 0
  let tx = -1
  meas tran tx when v(xdec.a3b)=vh cross=last from=37.0n to=39.5n
  if tx > tl
    let tl = tx
  end
end
if tl > 0
  let mg = (t_en - tl)*1e12
  let ncy = ncy + 1
  if mg < amin
    let amin = mg
  end
end
if ncy < 5
  let bad = bad + 1
end
echo "addr_wlen_min_ps = $&amin"
echo "wl_wrong = $&wrong"
echo "wl_missing = $&missing"
let om = omax*1e3
echo "wl_other_max_mv = $&om"
if bad > 0
  echo "error: $&bad measures failed"
  quit 1
end
.endc
.end
