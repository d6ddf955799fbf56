Katmar bit cell read and hold static noise margin (butterfly of the ST-1 cell)
* One katmar_bitcell in the read condition: WL high through a kit buffer, BL and BLB clamped
* at VDD (a precharged bitline that has not moved yet: the worst case of a read).
* The loop is opened by forcing one storage node from the top level: a top-level node named
* xdut.q is the cell's inner node Q once ngspice flattens the subcircuit. Each forcing source
* reaches its node through a resistor that is 1e-3 ohm while that node is forced and 1e12 ohm
* (open) otherwise; the curves use the node voltages themselves, so the resistor's drop does
* not enter them.
* Left half: input QB forced, output Q. Right half: input Q forced, output QB.
* The ST-1 half is hysteretic (its feedback NMOS follows its own output), so each half is
* swept up (output starts high) and down (output starts low); benches/snm_post.py builds each
* lobe from the branches of the state it protects (measure/butterfly.py).
* Curves: read_{lu,ld,ru,rd}.dat, then the same at WL = 0 (hold_*.dat), in the run folder.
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
* control variables (set) outlive the op plot, vectors (let) do not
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
