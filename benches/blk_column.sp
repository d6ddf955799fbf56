* blk_column: one column

.param wlsw = 0.25n

VDD  VDD 0 {vdd}
VSS  VSS 0 0

* stimulus: PWL into kit buffers
* W1 R W0 R (row 15), R row 0
* PRE_B: low between cycles
VPRE pre_i 0 PWL(0 0
+ 0.1n 0 0.2n {vdd} 1.5n {vdd} 1.6n 0
+ 3.1n 0 3.2n {vdd} 3.85n {vdd} 3.95n 0
+ 6.1n 0 6.2n {vdd} 7.5n {vdd} 7.6n 0
+ 9.1n 0 9.2n {vdd} 9.85n {vdd} 9.95n 0
+ 12.1n 0 12.2n {vdd} 12.85n {vdd} 12.95n 0)
* WL15: C0 to C3
VWL15 wl15_i 0 PWL(0 0
+ 0.3n 0 0.4n {vdd} 1.3n {vdd} 1.4n 0
+ 3.3n 0 3.4n {vdd} 3.65n {vdd} 3.75n 0
+ 6.3n 0 6.4n {vdd} 7.3n {vdd} 7.4n 0
+ 9.3n 0 9.4n {vdd} 9.65n {vdd} 9.75n 0)
* WL0: C4
VWL0 wl0_i 0 PWL(0 0 12.3n 0 12.4n {vdd} 12.65n {vdd} 12.75n 0)
* WPULSE: C0, C2
VWP wp_i 0 PWL(0 0
+ 0.3n 0 0.4n {vdd} 1.3n {vdd} 1.4n 0
+ 6.3n 0 6.4n {vdd} 7.3n {vdd} 7.4n 0)
* SAE: wlsw after WL
VSAE sae_i 0 PWL(0 0
+ {3.3n+wlsw} 0 {3.4n+wlsw} {vdd} 5.2n {vdd} 5.3n 0
+ {9.3n+wlsw} 0 {9.4n+wlsw} {vdd} 11.2n {vdd} 11.3n 0
+ {12.3n+wlsw} 0 {12.4n+wlsw} {vdd} 14.2n {vdd} 14.3n 0)
* D: 1, then 0
VD d_i 0 PWL(0 {vdd} 6.0n {vdd} 6.1n 0)

XBPRE pre_b pre_i VDD VSS sg13g2_buf_4
XBWL15 wl15 wl15_i VDD VSS sg13g2_buf_4
XBWL0 wl0 wl0_i VDD VSS sg13g2_buf_4
XBWP wpulse wp_i VDD VSS sg13g2_buf_2
XBSAE sae sae_i VDD VSS sg13g2_buf_2
XBD d d_i VDD VSS sg13g2_buf_1

* WL: wire (extracted 21.8 fF), 30 gates
XCWL15 wl15 VSS cparasitic c=46f
XCWL0  wl0  VSS cparasitic c=46f

* the column
* bitline wire, four pieces: extracted 6.74 fF
XCBL0  bl  VSS cparasitic c=1.7f
XCBL1  bl  VSS cparasitic c=1.7f
XCBL2  bl  VSS cparasitic c=1.7f
XCBL3  bl  VSS cparasitic c=1.7f
XCBB0  blb VSS cparasitic c=1.7f
XCBB1  blb VSS cparasitic c=1.7f
XCBB2  blb VSS cparasitic c=1.7f
XCBB3  blb VSS cparasitic c=1.7f

XC0  bl blb wl0  VDD VSS katmar_bitcell
XC1  bl blb VSS  VDD VSS katmar_bitcell
XC2  bl blb VSS  VDD VSS katmar_bitcell
XC3  bl blb VSS  VDD VSS katmar_bitcell
XC4  bl blb VSS  VDD VSS katmar_bitcell
XC5  bl blb VSS  VDD VSS katmar_bitcell
XC6  bl blb VSS  VDD VSS katmar_bitcell
XC7  bl blb VSS  VDD VSS katmar_bitcell
XC8  bl blb VSS  VDD VSS katmar_bitcell
XC9  bl blb VSS  VDD VSS katmar_bitcell
XC10 bl blb VSS  VDD VSS katmar_bitcell
XC11 bl blb VSS  VDD VSS katmar_bitcell
XC12 bl blb VSS  VDD VSS katmar_bitcell
XC13 bl blb VSS  VDD VSS katmar_bitcell
XC14 bl blb VSS  VDD VSS katmar_bitcell
XC15 bl blb wl15 VDD VSS katmar_bitcell

XPRE bl blb pre_b VDD katmar_precharge
XWD  d wpulse bl blb VDD VSS katmar_wdrv
XSA  bl blb sae so sob VDD VSS katmar_sa
XDO  so sob sae q VDD VSS katmar_dout

* Q load
XQL  qn q VDD VSS sg13g2_inv_1
XCQ  q VSS cparasitic c=10f

* start state
.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)=0 v(xc6.qb)={vdd}
.ic v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)=0 v(xc15.qb)={vdd}
.ic v(xdo.qb)={vdd} v(q)=0
.ic v(bl)={vdd} v(blb)={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(bl) v(blb) v(pre_b) v(wl15) v(wl0) v(wpulse) v(sae) v(so) v(sob) v(q)
+ v(xc15.q) v(xc15.qb) v(xc0.q) v(xc0.qb)
tran 5p 15n
let vd = v(vdd)[0]
let half = vd/2
let hi98 = 0.98*vd
let dq15 = v(xc15.q) - v(xc15.qb)
let dbl = v(bl) - v(blb)
let nerr = 0

* write times
let tw0 = -99
let tw2 = -99
meas tran tw0 trig v(wl15) val=$&half rise=1 targ dq15 val=0 rise=1
meas tran tw2 trig v(wl15) val=$&half rise=3 targ dq15 val=0 fall=1
if tw0 le 0
  let nerr = nerr + 1
end
if tw2 le 0
  let nerr = nerr + 1
end
let t_write = tw0
if tw2 gt t_write
  let t_write = tw2
end

* reads: split, delays
let ts1 = -99
let ts3 = -99
let ts4 = -99
meas tran ts1 when v(sae)=$&half rise=1
meas tran ts3 when v(sae)=$&half rise=2
meas tran ts4 when v(sae)=$&half rise=3
if ts1 le 0
  let nerr = nerr + 1
end
if ts3 le 0
  let nerr = nerr + 1
end
if ts4 le 0
  let nerr = nerr + 1
end
let dv1 = -99
let dv3 = -99
let dv4 = -99
meas tran dv1 find dbl at=$&ts1
meas tran dv3 find dbl at=$&ts3
meas tran dv4 find dbl at=$&ts4
if dv1 lt -50
  let nerr = nerr + 1
end
if dv3 lt -50
  let nerr = nerr + 1
end
if dv4 lt -50
  let nerr = nerr + 1
end
let dv_min = abs(dv1)
if abs(dv3) lt dv_min
  let dv_min = abs(dv3)
end
if abs(dv4) lt dv_min
  let dv_min = abs(dv4)
end
let tws1 = -99
meas tran tws1 trig v(wl15) val=$&half rise=2 targ v(sae) val=$&half rise=1
if tws1 le 0
  let nerr = nerr + 1
end
let tsq1 = -99
let tsq3 = -99
let tsq4 = -99
meas tran tsq1 trig v(sae) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran tsq3 trig v(sae) val=$&half rise=2 targ v(q) val=$&half fall=1
meas tran tsq4 trig v(sae) val=$&half rise=3 targ v(q) val=$&half rise=2
if tsq1 le 0
  let nerr = nerr + 1
end
if tsq3 le 0
  let nerr = nerr + 1
end
if tsq4 le 0
  let nerr = nerr + 1
end
let t_sq = tsq1
if tsq3 gt t_sq
  let t_sq = tsq3
end
if tsq4 gt t_sq
  let t_sq = tsq4
end

* restore: PRE_B fall to 98%
let tr0 = -99
let tr2 = -99
meas tran tr0 trig v(pre_b) val=$&half fall=1 targ v(blb) val=$&hi98 rise=1 td=1.4n
meas tran tr2 trig v(pre_b) val=$&half fall=3 targ v(bl) val=$&hi98 rise=1 td=7.4n
if tr0 le 0
  let nerr = nerr + 1
end
if tr2 le 0
  let nerr = nerr + 1
end
let t_rest = tr0
if tr2 gt t_rest
  let t_rest = tr2
end

* data: Q each cycle
let qc0 = -99
let qc1 = -99
let qc2 = -99
let qc3 = -99
let qc4 = -99
meas tran qc0 find v(q) at=2.9n
meas tran qc1 find v(q) at=5.9n
meas tran qc2 find v(q) at=8.9n
meas tran qc3 find v(q) at=11.9n
meas tran qc4 find v(q) at=14.9n
if qc0 lt -50
  let nerr = nerr + 1
end
if qc1 lt -50
  let nerr = nerr + 1
end
if qc2 lt -50
  let nerr = nerr + 1
end
if qc3 lt -50
  let nerr = nerr + 1
end
if qc4 lt -50
  let nerr = nerr + 1
end
if qc0 gt half
  let nerr = nerr + 1
end
if qc1 lt half
  let nerr = nerr + 1
end
if qc2 lt half
  let nerr = nerr + 1
end
if qc3 gt half
  let nerr = nerr + 1
end
if qc4 lt half
  let nerr = nerr + 1
end
* unwritten rows hold
let c0ok = -99
meas tran c0ok find v(xc0.q) at=14.9n
if c0ok lt -50
  let nerr = nerr + 1
end
if c0ok lt half
  let nerr = nerr + 1
end

let t_write_ps = t_write*1e12
let dv_sae_mv = dv_min*1e3
let wl_sae_ps = tws1*1e12
let sae_q_ps = t_sq*1e12
let restore_ns = t_rest*1e9
echo "t_write_ps = $&t_write_ps"
echo "dv_sae_mv = $&dv_sae_mv"
echo "wl_sae_ps = $&wl_sae_ps"
echo "sae_q_ps = $&sae_q_ps"
echo "restore_ns = $&restore_ns"
echo "errors = $&nerr"
.endc
.end
