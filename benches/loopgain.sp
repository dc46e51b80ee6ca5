drago-rail follower loop gain and phase margin against input level
* ----------------------------------------------------------------------------
* loopgain.sp  Follower loop gain, broken for AC at inn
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
.param level = 0.1
vin   src  0    {level}
rinp  src  inp  1k

* Loop break, bench only
* The loop stays closed for DC through lbrk and is driven for AC through cbrk.
lbrk  out  inn  1t
cbrk  inn  test 1t
vtest test 0    dc 0 ac 1

* Enable, high through 1 kohm from t = 0
ven   enr  0    dc {vdd} pwl(0 0 10n {vdd})
ren   enr  en   1k

xdut  inp inn out vdd vss en drago_rail

.control
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not fall back to a transient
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
* end of grid

* op then ac at each level, each a plain op
unset appendwrite
let index = 0
while index < length(grid)
  let value = grid[index]
  set level = $&value
  alterparam level = $level
  reset
  op
  let value = @m.xdut.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
  set iref_op = $&value
  ac dec 20 1 1g
  let loop = -v(out)/v(inn)
  let cm = 0*real(frequency) + $level
  let iref = 0*real(frequency) + $iref_op
  let vdd_v = 0*real(frequency) + supply
  wrdata loopgain.txt loop cm iref vdd_v
  set appendwrite
  let index = index + 1
end
.endc
.end
