Katmar bit cell static noise margin, read and hold
* read condition
* loop opened by switched resistors
* hysteretic: sweep up and down
VDD vdd 0 dc {vdd}
VSS vss 0 dc 0
VBL bl 0 dc {vdd}
VBLB blb 0 dc {vdd}
VWLIN wlin 0 dc {vdd}
XWLB wl wlin vdd vss sg13g2_buf_2
XDUT bl blb wl vdd vss katmar_bitcell
VFQ fq 0 dc 0
RFQ fq xdut.q 1e12
VFQB fqb 0 dc 0
RFQB fqb xdut.qb 1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-5 abstol=1e-14
op
let vmax = v(vdd)
let vstep = vmax/600
let vnstep = -vstep
* set variables outlive the plot
set vm = "$&vmax"
set vs = "$&vstep"
set vn = "$&vnstep"
let vwl = v(wl)
if vwl < 0.99*vmax
  echo "ERROR: WL is not at VDD in the read condition"
  quit 1
end
* read: WL = VDD
alter rfqb = 1e-3
dc vfqb 0 $vm $vs
wrdata read_lu.dat v(xdut.qb) v(xdut.q)
dc vfqb $vm 0 $vn
wrdata read_ld.dat v(xdut.qb) v(xdut.q)
alter rfqb = 1e12
alter rfq = 1e-3
dc vfq 0 $vm $vs
wrdata read_ru.dat v(xdut.q) v(xdut.qb)
dc vfq $vm 0 $vn
wrdata read_rd.dat v(xdut.q) v(xdut.qb)
alter rfq = 1e12
* hold: WL = 0
alter vwlin dc = 0
alter rfqb = 1e-3
dc vfqb 0 $vm $vs
wrdata hold_lu.dat v(xdut.qb) v(xdut.q)
dc vfqb $vm 0 $vn
wrdata hold_ld.dat v(xdut.qb) v(xdut.q)
alter rfqb = 1e12
alter rfq = 1e-3
dc vfq 0 $vm $vs
wrdata hold_ru.dat v(xdut.q) v(xdut.qb)
dc vfq $vm 0 $vn
wrdata hold_rd.dat v(xdut.q) v(xdut.qb)
quit 0
.endc
.end
