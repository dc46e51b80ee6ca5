drago-rail open-loop gain and unity-gain frequency against common mode
* ----------------------------------------------------------------------------
* openloop.sp  Open-loop gain and UGF over the common-mode grid
* ----------------------------------------------------------------------------
.include ../cells/drago_rail.spice
.csparam supply = {vdd}

* Supply and load
vsup  vdd  0    {vdd}
vgnd  vss  0    0
vmid  mid  0    {vdd/2}
cload out  mid  10p
rload out  mid  10k

* Input drive
vcm   cm   0    0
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

xdut  inp inn out vdd vss drago_rail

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

* op then ac at each step
unset appendwrite
let index = 0
while index < length(grid)
  alter vcm dc = grid[index]
  op
  let level = v(out)
  set level = $&level
  ac dec 20 1 1g
  let gain = v(out)/(v(inp) - v(inn))
  let cm = 0*real(frequency) + grid[index]
  let out_dc = 0*real(frequency) + $level
  let vdd_v = 0*real(frequency) + supply
  wrdata openloop.txt gain cm out_dc vdd_v
  set appendwrite
  let index = index + 1
end
.endc
.end
