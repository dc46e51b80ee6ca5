drago-rail steering transition of the input stage against common mode
* ----------------------------------------------------------------------------
* transition.sp  n pair share of the tail and fold currents over CM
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
rinp  drive inp 1k
rinn  cm   inn  1k

* DC servo, bench only
* A gain of 100 on out - vdd/2 pulls drive so that out sits at mid-supply.
eerr  err  0    out mid 100
rsrv  err  hold 1g
csrv  hold 0    1k
eadj  drive cm  hold 0 -1

* Enable, high through 1 kohm
ven   enr  0    dc {vdd} pwl(0 0 10n {vdd})
ren   enr  en   1k

xdut  inp inn out vdd vss en drago_rail

.control
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 10u 0

* common-mode grid, 10 mV steps up to VDD
let count = floor(supply/0.01 - 1e-6) + 1
let grid = vector(count + 1)
let index = 0
while index < count
  let grid[index] = index*0.01
  let index = index + 1
end
let grid[count] = supply
* end of grid

* plain op at each step
let total = length(grid)
let found_cm   = vector(total)
let found_out  = vector(total)
let found_in   = vector(total)
let found_tail = vector(total)
let found_bias = vector(total)
let found_top1 = vector(total)
let found_top2 = vector(total)
let found_sink1 = vector(total)
let found_sink2 = vector(total)
let index = 0
while index < total
  let value = grid[index]
  set level = $&value
  alterparam cm_level = $level
  reset
  op
  let found_cm[index]   = $level
  let found_out[index]  = v(out)
  let found_in[index]   = @m.xdut.xin.xm1n.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xin.xm2n.msky130_fd_pr__nfet_01v8_lvt[id]
  let found_tail[index] = abs(@m.xdut.xin.xmb2.msky130_fd_pr__pfet_01v8_lvt[id])
  let found_bias[index] = abs(@m.xdut.xin.xmb1.msky130_fd_pr__pfet_01v8_lvt[id])
  let found_top1[index] = abs(@m.xdut.xsum.xmsp1.msky130_fd_pr__pfet_01v8[id])
  let found_top2[index] = abs(@m.xdut.xsum.xmsp2.msky130_fd_pr__pfet_01v8[id])
  let found_sink1[index] = @m.xdut.xsum.xmq1.msky130_fd_pr__nfet_01v8_lvt[id]
  let found_sink2[index] = @m.xdut.xsum.xmq2.msky130_fd_pr__nfet_01v8_lvt[id]
  let index = index + 1
end

setplot new
let cm     = found_cm
let out    = found_out
let i_n    = found_in
let i_tail = found_tail
let i_bias = found_bias
let i_top1 = found_top1
let i_top2 = found_top2
let i_sink1 = found_sink1
let i_sink2 = found_sink2
let vdd_v  = 0*cm + supply
setscale cm
wrdata transition.txt out i_n i_tail i_bias i_top1 i_top2 i_sink1 i_sink2 vdd_v
.endc
.end
