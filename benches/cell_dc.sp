Katmar bit cell DC: read current, read bump and standby leakage
* One katmar_bitcell holding Q = 0 (nodeset), on its own supply VDDC so that only the cell's
* current is measured. WL comes from a kit buffer (its own supply) fed by a DC source.
* Read (WL = BL = BLB = VDD): i_read_ua is the current the BL source sends through AXL and the
* left pull-down stack; read_bump_mv is V(Q), the rise of the 0 node.
* Standby (WL = 0, BL = BLB = VDD): leak_na is the current from VDDC, BL and BLB together,
* all of which leaves the cell through VSS.
VDD vdd 0 dc {vdd}
VDDC vddc 0 dc {vdd}
VSS vss 0 dc 0
VBL bl 0 dc {vdd}
VBLB blb 0 dc {vdd}
VWLIN wlin 0 dc {vdd}
XWLB wl wlin vdd vss sg13g2_buf_2
XDUT bl blb wl vddc vss katmar_bitcell
* The state is set by a nodeset on every node of the loop and on WL, and checked after each op.
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.vnl)=0 v(xdut.vnr)={0.6*vdd} v(wl)={vdd}
.control
set num_threads=1
op
let iread = -i(vbl)
let vq = v(xdut.q)
let vqb = v(xdut.qb)
let vd = v(vddc)
if vq > 0.5*vd
  echo "ERROR: cell not holding Q = 0 during the read op (V(Q) = $&vq)"
  quit 1
end
if vqb < 0.5*vd
  echo "ERROR: QB not high during the read op"
  quit 1
end
let iread_ua = iread*1e6
let bump_mv = vq*1e3
echo "i_read_ua = $&iread_ua"
echo "read_bump_mv = $&bump_mv"
alter vwlin dc = 0
op
let vd = v(vddc)
let vq = v(xdut.q)
let vwl = v(wl)
if vq > 0.5*vd
  echo "ERROR: cell lost Q = 0 in standby"
  quit 1
end
if vwl > 0.05
  echo "ERROR: WL not low in standby"
  quit 1
end
let ileak = -(i(vddc) + i(vbl) + i(vblb))
let leak_na = ileak*1e9
echo "leak_na = $&leak_na"
quit 0
.endc
.end
