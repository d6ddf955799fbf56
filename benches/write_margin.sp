Katmar bit cell write margin: bitline trip, both sides
* nodeset on every loop node: Q and QB alone fell into the other
* state at sf_cold.
.param qstart = {vdd}
.nodeset v(xdut.q)={qstart} v(xdut.qb)={vdd-qstart} v(xdut.vnl)={0.6*qstart} v(xdut.vnr)={0.6*(vdd-qstart)} v(wl)={vdd}
VDD vdd 0 dc {vdd}
VSS vss 0 dc 0
VBL bl 0 dc {vdd}
VBLB blb 0 dc {vdd}
VWLIN wlin 0 dc {vdd}
XWLB wl wlin vdd vss sg13g2_buf_2
XDUT bl blb wl vdd vss katmar_bitcell
.control
set num_threads=1
op
let vmax = v(vdd)
let vhalf = vmax/2
let vstep = -vmax/1200
set vm = "$&vmax"
set vh = "$&vhalf"
set vn = "$&vstep"
* side L: BL down
dc vbl $vm 0 $vn
let last = length(v(xdut.q)) - 1
let qfirst = v(xdut.q)[0]
let qlast = v(xdut.q)[last]
if qfirst < $vh
  echo "ERROR: side L does not start from Q = 1"
  quit 1
end
if qlast > $vh
  echo "ERROR: side L: the BL sweep did not flip the cell"
  quit 1
end
meas dc trip_l when v(xdut.q)=$vh fall=1
let trip_l_mv = trip_l*1e3
set tl = "$&trip_l_mv"
* side R: BLB down
alterparam qstart = 0
reset
dc vblb $vm 0 $vn
let last = length(v(xdut.qb)) - 1
let qbfirst = v(xdut.qb)[0]
let qblast = v(xdut.qb)[last]
if qbfirst < $vh
  echo "ERROR: side R does not start from Q = 0"
  quit 1
end
if qblast > $vh
  echo "ERROR: side R: the BLB sweep did not flip the cell"
  quit 1
end
meas dc trip_r when v(xdut.qb)=$vh fall=1
let trip_r_mv = trip_r*1e3
set tr = "$&trip_r_mv"
let worst = trip_r_mv
if $tl < $tr
  let worst = $tl
end
echo "trip_l_mv = $tl"
echo "trip_r_mv = $tr"
echo "bl_trip_mv = $&worst"
quit 0
.endc
.end
