Katmar register bench: data register, clock gate and WE latch; D's setup and hold, WE's setup
.options method=gear reltol=1e-4
VDD VDD 0 {vdd}
VSS VSS 0 0
* CLK: one rising edge through a kit buffer, 100 ps
VCLK CLKS 0 PWL(0 0 1.45n 0 1.55n {vdd})
XBCLK CLK CLKS VDD VSS sg13g2_buf_2
* WE: high, a write; its rise moved in the last search
VWE WES 0 PWL(0 {vdd} 1.0n {vdd})
XBWE WE WES VDD VSS sg13g2_buf_2
* D: register A takes a 1 (Q from 0), B a 0 (Q from 1); edges set below
VDA DAS 0 PWL(0 0 1.0n 0 1.1n {vdd})
XBDA DA DAS VDD VSS sg13g2_buf_2
VDB DBS 0 PWL(0 {vdd} 1.0n {vdd} 1.1n 0)
XBDB DB DBS VDD VSS sg13g2_buf_2
XWEL WE CLK WEL VDD VSS katmar_wel
XRA DA CLK WEL QA VDD VSS katmar_regw
XRB DB CLK WEL QB VDD VSS katmar_regw
* the other 14 data registers' clock gates, on WEL and on CLK
XLWN VSS WEL VSS VSS sg13_lv_nmos w=11.2u l=0.13u
XLWP VDD WEL VDD VDD sg13_lv_pmos w=4.2u l=0.13u
XLCN VSS CLK VSS VSS sg13_lv_nmos w=11.2u l=0.13u
XLCP VDD CLK VDD VDD sg13_lv_pmos w=11.2u l=0.13u
* each Q: one idle write driver
XWDA QA VSS VDD VDD VDD VSS katmar_wdrv
XWDB QB VSS VDD VDD VDD VSS katmar_wdrv
.ic v(xra.s)=0 v(xrb.s)={vdd}
.control
set num_threads=1
save clk da db qa qb we vdd
* Q sampled 2 ns after CLK; D's source edge (100 ps) centred at x
set tq = 3.5e-9
tran 5p 1n
let vdv = v(vdd)[0]
let vhv = vdv / 2
set vd = "$&vdv"
set vh = "$&vhv"
set bad = 0
set sa = -1e6
set sb = -1e6
set ha = 1e6
set hb = 1e6
* ---- setup: D takes the new value x before CLK
set pa = 0.9e-9
set fa = 1.9e-9
set pb = 0.9e-9
set fb = 1.9e-9
* pass side
let xa = $pa
let xb = $pb
let a1 = xa - 50e-12
let a2 = xa + 50e-12
let b1 = xb - 50e-12
let b2 = xb + 50e-12
alter @vda[pwl] = [ 0 0 $&a1 0 $&a2 $vd ]
alter @vdb[pwl] = [ 0 $vd $&b1 $vd $&b2 0 ]
set xa = "$&xa"
set xb = "$&xb"
tran 5p 4n
let tc = -1
let tda = -1
let tdb = -1
let mqa = -1
let mqb = -1
meas tran tc when v(clk)=$vh rise=1
meas tran tda when v(da)=$vh rise=1
meas tran tdb when v(db)=$vh fall=1
meas tran mqa find v(qa) at=$tq
meas tran mqb find v(qb) at=$tq
if (tc lt 0) | (tda lt 0) | (tdb lt 0) | (mqa lt -0.5) | (mqb lt -0.5)
  let bad = $bad + 1
  set bad = "$&bad"
end
let oka = mqa gt $vh
let okb = mqb lt $vh
if (oka eq 0) | (okb eq 0)
  echo "error: setup: no capture with D 600 ps before CLK"
  let bad = $bad + 1
  set bad = "$&bad"
end
* fail side
let xa = $fa
let xb = $fb
let a1 = xa - 50e-12
let a2 = xa + 50e-12
let b1 = xb - 50e-12
let b2 = xb + 50e-12
alter @vda[pwl] = [ 0 0 $&a1 0 $&a2 $vd ]
alter @vdb[pwl] = [ 0 $vd $&b1 $vd $&b2 0 ]
set xa = "$&xa"
set xb = "$&xb"
tran 5p 4n
let tc = -1
let tda = -1
let tdb = -1
let mqa = -1
let mqb = -1
meas tran tc when v(clk)=$vh rise=1
meas tran tda when v(da)=$vh rise=1
meas tran tdb when v(db)=$vh fall=1
meas tran mqa find v(qa) at=$tq
meas tran mqb find v(qb) at=$tq
if (tc lt 0) | (tda lt 0) | (tdb lt 0) | (mqa lt -0.5) | (mqb lt -0.5)
  let bad = $bad + 1
  set bad = "$&bad"
end
let oka = mqa gt $vh
let okb = mqb lt $vh
if (oka eq 1) | (okb eq 1)
  echo "error: setup: a capture with D 400 ps after CLK"
  let bad = $bad + 1
  set bad = "$&bad"
end
* bisection: 4 to 5 ps a side
repeat 8
  let xa = ($pa + $fa) / 2
  let xb = ($pb + $fb) / 2
  let a1 = xa - 50e-12
  let a2 = xa + 50e-12
  let b1 = xb - 50e-12
  let b2 = xb + 50e-12
  alter @vda[pwl] = [ 0 0 $&a1 0 $&a2 $vd ]
  alter @vdb[pwl] = [ 0 $vd $&b1 $vd $&b2 0 ]
  set xa = "$&xa"
  set xb = "$&xb"
  tran 5p 4n
  let tc = -1
  let tda = -1
  let tdb = -1
  let mqa = -1
  let mqb = -1
  meas tran tc when v(clk)=$vh rise=1
  meas tran tda when v(da)=$vh rise=1
  meas tran tdb when v(db)=$vh fall=1
  meas tran mqa find v(qa) at=$tq
  meas tran mqb find v(qb) at=$tq
  if (tc lt 0) | (tda lt 0) | (tdb lt 0) | (mqa lt -0.5) | (mqb lt -0.5)
    let bad = $bad + 1
    set bad = "$&bad"
  end
  let oka = mqa gt $vh
  let okb = mqb lt $vh
  if oka eq 1
    set pa = "$xa"
    let f = (tc - tda) * 1e12
    set sa = "$&f"
  else
    set fa = "$xa"
  end
  if okb eq 1
    set pb = "$xb"
    let f = (tc - tdb) * 1e12
    set sb = "$&f"
  else
    set fb = "$xb"
  end
end
* ---- hold: D leaves the captured value x after CLK
set pa = 2.2e-9
set fa = 1.0e-9
set pb = 2.2e-9
set fb = 1.0e-9
* pass side
let xa = $pa
let xb = $pb
let a1 = xa - 50e-12
let a2 = xa + 50e-12
let b1 = xb - 50e-12
let b2 = xb + 50e-12
alter @vda[pwl] = [ 0 $vd $&a1 $vd $&a2 0 ]
alter @vdb[pwl] = [ 0 0 $&b1 0 $&b2 $vd ]
set xa = "$&xa"
set xb = "$&xb"
tran 5p 4n
let tc = -1
let tda = -1
let tdb = -1
let mqa = -1
let mqb = -1
meas tran tc when v(clk)=$vh rise=1
meas tran tda when v(da)=$vh fall=1
meas tran tdb when v(db)=$vh rise=1
meas tran mqa find v(qa) at=$tq
meas tran mqb find v(qb) at=$tq
if (tc lt 0) | (tda lt 0) | (tdb lt 0) | (mqa lt -0.5) | (mqb lt -0.5)
  let bad = $bad + 1
  set bad = "$&bad"
end
let oka = mqa gt $vh
let okb = mqb lt $vh
if (oka eq 0) | (okb eq 0)
  echo "error: hold: disturbed by a change 700 ps after CLK"
  let bad = $bad + 1
  set bad = "$&bad"
end
* fail side
let xa = $fa
let xb = $fb
let a1 = xa - 50e-12
let a2 = xa + 50e-12
let b1 = xb - 50e-12
let b2 = xb + 50e-12
alter @vda[pwl] = [ 0 $vd $&a1 $vd $&a2 0 ]
alter @vdb[pwl] = [ 0 0 $&b1 0 $&b2 $vd ]
set xa = "$&xa"
set xb = "$&xb"
tran 5p 4n
let tc = -1
let tda = -1
let tdb = -1
let mqa = -1
let mqb = -1
meas tran tc when v(clk)=$vh rise=1
meas tran tda when v(da)=$vh fall=1
meas tran tdb when v(db)=$vh rise=1
meas tran mqa find v(qa) at=$tq
meas tran mqb find v(qb) at=$tq
if (tc lt 0) | (tda lt 0) | (tdb lt 0) | (mqa lt -0.5) | (mqb lt -0.5)
  let bad = $bad + 1
  set bad = "$&bad"
end
let oka = mqa gt $vh
let okb = mqb lt $vh
if (oka eq 1) | (okb eq 1)
  echo "error: hold: undisturbed by a change 500 ps before CLK"
  let bad = $bad + 1
  set bad = "$&bad"
end
* bisection: 4 to 5 ps a side
repeat 8
  let xa = ($pa + $fa) / 2
  let xb = ($pb + $fb) / 2
  let a1 = xa - 50e-12
  let a2 = xa + 50e-12
  let b1 = xb - 50e-12
  let b2 = xb + 50e-12
  alter @vda[pwl] = [ 0 $vd $&a1 $vd $&a2 0 ]
  alter @vdb[pwl] = [ 0 0 $&b1 0 $&b2 $vd ]
  set xa = "$&xa"
  set xb = "$&xb"
  tran 5p 4n
  let tc = -1
  let tda = -1
  let tdb = -1
  let mqa = -1
  let mqb = -1
  meas tran tc when v(clk)=$vh rise=1
  meas tran tda when v(da)=$vh fall=1
  meas tran tdb when v(db)=$vh rise=1
  meas tran mqa find v(qa) at=$tq
  meas tran mqb find v(qb) at=$tq
  if (tc lt 0) | (tda lt 0) | (tdb lt 0) | (mqa lt -0.5) | (mqb lt -0.5)
    let bad = $bad + 1
    set bad = "$&bad"
  end
  let oka = mqa gt $vh
  let okb = mqb lt $vh
  if oka eq 1
    set pa = "$xa"
    let f = (tda - tc) * 1e12
    set ha = "$&f"
  else
    set fa = "$xa"
  end
  if okb eq 1
    set pb = "$xb"
    let f = (tdb - tc) * 1e12
    set hb = "$&f"
  else
    set fb = "$xb"
  end
end
* ---- WE: rises x before CLK; D holds its new value only from 200 ps before CLK
* to 100 ps after at the pins (the budgets), so a late clock takes the old value
* D's buffer delay and CLK at its pin, WE high
alter @vda[pwl] = [ 0 0 1.25e-9 0 1.35e-9 $vd ]
tran 5p 4n
let tc = -1
let tda = -1
meas tran tc when v(clk)=$vh rise=1
meas tran tda when v(da)=$vh rise=1
if (tc lt 0) | (tda lt 0)
  let bad = $bad + 1
  set bad = "$&bad"
end
let d1 = tc - 200e-12 - (tda - 1.3e-9)
let d2 = tc + 100e-12 - (tda - 1.3e-9)
let d1a = d1 - 50e-12
let d1b = d1 + 50e-12
let d2a = d2 - 50e-12
let d2b = d2 + 50e-12
alter @vda[pwl] = [ 0 0 $&d1a 0 $&d1b $vd $&d2a $vd $&d2b 0 ]
alter @vdb[pwl] = [ 0 $vd $&d1a $vd $&d1b 0 $&d2a 0 $&d2b $vd ]
set pe = 0.9e-9
set fe = 1.9e-9
set we = -1e6
* pass side
let xe = $pe
let e1 = xe - 50e-12
let e2 = xe + 50e-12
alter @vwe[pwl] = [ 0 0 $&e1 0 $&e2 $vd ]
set xe = "$&xe"
tran 5p 4n
let tc = -1
let twe = -1
let mqa = -1
let mqb = -1
meas tran tc when v(clk)=$vh rise=1
meas tran twe when v(we)=$vh rise=1
meas tran mqa find v(qa) at=$tq
meas tran mqb find v(qb) at=$tq
if (tc lt 0) | (twe lt 0) | (mqa lt -0.5) | (mqb lt -0.5)
  let bad = $bad + 1
  set bad = "$&bad"
end
let oka = (mqa gt $vh) & (mqb lt $vh)
if oka eq 0
  echo "error: WE: no capture with WE 600 ps before CLK"
  let bad = $bad + 1
  set bad = "$&bad"
end
* fail side
let xe = $fe
let e1 = xe - 50e-12
let e2 = xe + 50e-12
alter @vwe[pwl] = [ 0 0 $&e1 0 $&e2 $vd ]
set xe = "$&xe"
tran 5p 4n
let tc = -1
let twe = -1
let mqa = -1
let mqb = -1
meas tran tc when v(clk)=$vh rise=1
meas tran twe when v(we)=$vh rise=1
meas tran mqa find v(qa) at=$tq
meas tran mqb find v(qb) at=$tq
if (tc lt 0) | (twe lt 0) | (mqa lt -0.5) | (mqb lt -0.5)
  let bad = $bad + 1
  set bad = "$&bad"
end
let oka = (mqa gt $vh) & (mqb lt $vh)
if oka eq 1
  echo "error: WE: a capture with WE 400 ps after CLK"
  let bad = $bad + 1
  set bad = "$&bad"
end
* bisection: 4 ps
repeat 8
  let xe = ($pe + $fe) / 2
  let e1 = xe - 50e-12
  let e2 = xe + 50e-12
  alter @vwe[pwl] = [ 0 0 $&e1 0 $&e2 $vd ]
  set xe = "$&xe"
  tran 5p 4n
  let tc = -1
  let twe = -1
  let mqa = -1
  let mqb = -1
  meas tran tc when v(clk)=$vh rise=1
  meas tran twe when v(we)=$vh rise=1
  meas tran mqa find v(qa) at=$tq
  meas tran mqb find v(qb) at=$tq
  if (tc lt 0) | (twe lt 0) | (mqa lt -0.5) | (mqb lt -0.5)
    let bad = $bad + 1
    set bad = "$&bad"
  end
  let oka = (mqa gt $vh) & (mqb lt $vh)
  if oka eq 1
    set pe = "$xe"
    let f = (tc - twe) * 1e12
    set we = "$&f"
  else
    set fe = "$xe"
  end
end
* the worse of a rising and a falling D
let setup = $sa
if $sb gt $sa
  let setup = $sb
end
let hold = $ha
if $hb gt $ha
  let hold = $hb
end
if (setup lt -1e5) | (hold gt 1e5) | ($we lt -1e5)
  let bad = $bad + 1
  set bad = "$&bad"
end
echo "setup_rise_ps = $sa"
echo "setup_fall_ps = $sb"
echo "hold_fall_ps = $ha"
echo "hold_rise_ps = $hb"
echo "setup_ps = $&setup"
echo "hold_ps = $&hold"
echo "we_setup_ps = $we"
if $bad gt 0
  echo "error: $bad checks failed"
  quit 1
end
.endc
.end
