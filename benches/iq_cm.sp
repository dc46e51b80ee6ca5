drago-rail supply current against input common mode, out held at mid-supply
* ----------------------------------------------------------------------------
* iq_cm.sp  Supply current over the input level, open loop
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
* A gain of 100 on out - vdd/2 pulls drive so that out sits at mid-supply,
* where the load carries no current.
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

* levels 0 V, 0.1 V, ... below VDD, then VDD - 0.1 V, mid-supply and VDD
let count = floor(supply/0.1 - 1e-6) + 1
let extra = vector(3)
let extra[0] = supply - 0.1
let extra[1] = supply/2
let extra[2] = supply
let grid = vector(count + 3)
let index = 0
while index < count
  let grid[index] = index*0.1
  let index = index + 1
end

* an extra level within 1 uV of a step is already on the grid
let total = count
let pick = 0
while pick < 3
  let value = extra[pick]
  let near = 0
  let index = 0
  while index < total
    if abs(grid[index] - value) < 1e-6
      let near = 1
    end
    let index = index + 1
  end
  if near = 0
    let grid[total] = value
    let total = total + 1
  end
  let pick = pick + 1
end
* end of grid

* plain op at each level
let found_cm   = vector(total)
let found_idd  = vector(total)
let found_out  = vector(total)
let found_iref = vector(total)
let index = 0
while index < total
  let value = grid[index]
  set level = $&value
  alterparam cm_level = $level
  reset
  op
  let found_cm[index]   = $level
  let found_idd[index]  = -i(vsup)
  let found_out[index]  = v(out)
  let found_iref[index] = @m.xdut.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
  let index = index + 1
end

setplot new
let cm    = found_cm
let idd   = found_idd
let out   = found_out
let iref  = found_iref
let vdd_v = 0*cm + supply
setscale cm
wrdata iq_cm.txt idd out iref vdd_v
.endc
.end
