Katmar bit cell DC: read current, read bump, leakage
* cell on VDDC
VDD vdd 0 dc {vdd}
VDDC vddc 0 dc {vdd}
VSS vss 0 dc 0
VBL bl 0 dc {vdd}
VBLB blb 0 dc {vdd}
VWLIN wlin 0 dc {vdd}
XWLB wl wlin vdd vss sg13g2_buf_2
XDUT bl blb wl vddc vss katmar_bitcell
* Q = 0, checked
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
