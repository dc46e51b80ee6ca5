drago-rail plain operating point of the follower and the open loop
* ----------------------------------------------------------------------------
* op.sp  Plain operating point over the open-loop grid
* ----------------------------------------------------------------------------
.include ../cells/drago_rail.spice
.csparam supply = {vdd}

* Supply and load reference
vsup  vdd  0    {vdd}
vgnd  vss  0    0
vmid  mid  0    {vdd/2}

* Enable, high through 1 kohm
ven   enr  0    dc {vdd} pwl(0 0 10n {vdd})
ren   enr  en   1k

.param level = 0

* Follower
vinf  srcf 0    {level}
rinf  srcf inpf 1k
xfol  inpf outf outf vdd vss en drago_rail
cldf  outf mid  10p
rldf  outf mid  10k

* Open loop with its bench-only DC servo
vcm   cm   0    {level}
rino  drive inpo 1k
rinn  cm   inno 1k
eerr  err  0    outo mid 100
rsrv  err  hold 1g
csrv  hold 0    1k
eadj  drive cm  hold 0 -1
xopen inpo inno outo vdd vss en drago_rail
cldo  outo mid  10p
rldo  outo mid  10k

* No hints and no transient fallback: each op starts from ngspice's own
* initial guess, as an integrator's first run does.
.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 10u 0

* open-loop grid, then 0.405 V
let top = supply - 0.1
let count = floor(top/0.02 - 1e-6) + 1
let grid = vector(count + 3)
let index = 0
while index < count
  let grid[index] = index*0.02
  let index = index + 1
end
let grid[count] = top
let grid[count + 1] = supply
let grid[count + 2] = 0.405
* end of grid

let total = length(grid)
let found_level  = vector(total)
let found_outf   = vector(total)
let found_outo   = vector(total)
let found_ireff  = vector(total)
let found_irefo  = vector(total)
let index = 0
while index < total
  let hint = grid[index]
  set level = $&hint
  alterparam level = $level
  reset
  op
  let found_level[index] = $level
  let found_outf[index]  = v(outf)
  let found_outo[index]  = v(outo)
  let found_ireff[index] = @m.xfol.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
  let found_irefo[index] = @m.xopen.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
  let index = index + 1
end

setplot new
let level  = found_level
let out_follower = found_outf
let out_open     = found_outo
let iref_follower = found_ireff
let iref_open     = found_irefo
let vdd_v = 0*level + supply
setscale level
wrdata op.txt out_follower out_open iref_follower iref_open vdd_v
.endc
.end
