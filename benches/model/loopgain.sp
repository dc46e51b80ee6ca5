drago-rail model follower loop gain and phase margin against input level
* ----------------------------------------------------------------------------
* loopgain.sp  The Verilog-A model in the loopgain bench's set-up
* ----------------------------------------------------------------------------
* Sources, load, loop break and grid are those of benches/loopgain.sp.
.include model.inc
.csparam supply = {vdd}

* Supply and load
vsup  vdd  0    dc {vdd}
vgnd  vss  0    0
vmid  mid  0    dc {vdd/2}
cload out  mid  10p
rload out  mid  10k

* Input drive
.param level = 0.1
vin   src  0    {level}
rinp  src  inp  1k

* Loop break, bench only
lbrk  out  inn  1t
cbrk  inn  test 1t
vtest test 0    dc 0 ac 1

* Initial guess, bench only
* From out = 0 V Newton finds the pair saturated and can fail near 1 V, so
* each op starts with out at the level.
.nodeset v(out)={level}

ndut  inp inn out vdd vss drago_model

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 10u 0

* input-level grid
let top = supply - 0.1
let count = floor((top - 0.1)/0.1 - 1e-6) + 1
let grid = vector(count + 1)
let index = 0
while index < count
  let grid[index] = 0.1 + index*0.1
  let index = index + 1
end
let grid[count] = top

unset appendwrite
let index = 0
while index < length(grid)
  let value = grid[index]
  set level = $&value
  alterparam level = $level
  reset
  op
  ac dec 20 1 1g
  let loop = -v(out)/v(inn)
  let cm = 0*real(frequency) + $level
  let vdd_v = 0*real(frequency) + supply
  wrdata loopgain.txt loop cm vdd_v
  set appendwrite
  let index = index + 1
end
.endc
.end
