drago-rail open-loop gain and unity-gain frequency against common mode
* ----------------------------------------------------------------------------
* openloop.sp  Open-loop gain and UGF over the common-mode grid
* ----------------------------------------------------------------------------
.include ../cells/drago_rail.spice
.csparam supply = {vdd}

* Supply and load
vsup  vdd  0    dc {vdd}
vgnd  vss  0    0
vmid  mid  0    dc {vdd/2}
cload out  mid  10p
rload out  mid  10k

* Input drive
.param cm_level = 0
vcm   cm   0    {cm_level}
vac   src  drive dc 0 ac 1
rinp  src  inp  1k
rinn  cm   inn  1k

* DC servo, bench only
* A gain of 100 on out - vdd/2, low-passed at 0.16 pHz, pulls drive so that
* out sits at mid-supply. Its loop gain stays below 1e-5 from 1 Hz up.
eerr  err  0    out mid 100
rsrv  err  hold 1g
csrv  hold 0    1k
eadj  drive cm  hold 0 -1

* Enable, high through 1 kohm from t = 0
ven   enr  0    dc {vdd} pwl(0 0 10n {vdd})
ren   enr  en   1k

xdut  inp inn out vdd vss en drago_rail

.control
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 10u 0

* common-mode grid
let top = supply - 0.1
let count = floor(top/0.02 - 1e-6) + 1
let grid = vector(count + 2)
let index = 0
while index < count
  let grid[index] = index*0.02
  let index = index + 1
end
let grid[count] = top
let grid[count + 1] = supply
* end of grid

* op then ac at each step, each a plain op
unset appendwrite
let index = 0
while index < length(grid)
  let value = grid[index]
  set level = $&value
  alterparam cm_level = $level
  reset
  op
  let value = v(out)
  set out_op = $&value
  let value = @m.xdut.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
  set iref_op = $&value
  ac dec 20 1 1g
  let gain = v(out)/(v(inp) - v(inn))
  let cm = 0*real(frequency) + $level
  let out_dc = 0*real(frequency) + $out_op
  let iref = 0*real(frequency) + $iref_op
  let vdd_v = 0*real(frequency) + supply
  wrdata openloop.txt gain cm out_dc iref vdd_v
  set appendwrite
  let index = index + 1
end
.endc
.end
