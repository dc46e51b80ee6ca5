drago-rail model open-loop gain and unity-gain frequency against common mode
* ----------------------------------------------------------------------------
* openloop.sp  The Verilog-A model in the openloop bench's set-up
* ----------------------------------------------------------------------------
* Sources, load, servo and grid are those of benches/openloop.sp.
.include model.inc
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
eerr  err  0    out mid 100
rsrv  err  hold 1g
csrv  hold 0    1k
eadj  drive cm  hold 0 -1

ndut  inp inn out vdd vss drago_model

.control
set wr_singlescale
set wr_vecnames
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

unset appendwrite
let index = 0
while index < length(grid)
  let hint = grid[index]
  set level = $&hint
  alterparam cm_level = $level
  reset
  op
  let hint = v(out)
  set out_op = $&hint
  ac dec 20 1 1g
  let gain = v(out)/(v(inp) - v(inn))
  let cm = 0*real(frequency) + $level
  let out_dc = 0*real(frequency) + $out_op
  let vdd_v = 0*real(frequency) + supply
  wrdata openloop.txt gain cm out_dc vdd_v
  set appendwrite
  let index = index + 1
end
.endc
.end
