* input_stage alone: summed pair transconductance against common mode
* ----------------------------------------------------------------------------
* input_alone.sp  Summed gm of both pairs over the common-mode grid
* ----------------------------------------------------------------------------
* The drains sit on DC sources at the fold-node levels that the summing block
* sets (bottom 0.19 V, top VDD - 0.24 V), so no summing or class-AB block is
* in the deck and the pairs are judged on their own.
.csparam supply = {vdd}

* Supply and bias
vsup  vdd  0    {vdd}
vgnd  vss  0    0
ibt   sink vss  {ibt_bias}
vibt  ibt  sink 0

* Fold nodes
vdp1  dp1  0    0.19
vdp2  dp2  0    0.19
vdn1  dn1  0    {vdd - 0.24}
vdn2  dn2  0    {vdd - 0.24}

* p share output, held at the level of the summing block's diode
vips  ips  0    0.6

* Input drive, 1 V differential in .ac
vcm   cm   0    0
vacp  srcp cm   dc 0 ac 0.5
vacn  srcn cm   dc 0 ac 0.5 180
rinp  srcp inp  1k
rinn  srcn inn  1k

xdut  vdd vss inp inn ibt dp1 dp2 dn1 dn2 ips input_stage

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
* The fold adds the n pair's drain current and the p pair's with opposite
* signs, so gm is (dn1 - dn2) into the n pair plus (dp2 - dp1) out of the p
* pair, per volt of inp - inn. i(v) of each source is the current that the
* stage drives into it.
unset appendwrite
let index = 0
while index < length(grid)
  alter vcm dc = grid[index]
  op
  let probe = v(xdut.tp) - v(dp1)
  set vsd_p_op = $&probe
  let probe = v(dn1) - v(xdut.tn)
  set vds_n_op = $&probe
  let probe = i(vibt)
  set ibt_op = $&probe
  ac lin 1 1k 1k
  let gm = (i(vdn2) - i(vdn1) + i(vdp2) - i(vdp1)) / (v(inp) - v(inn))
  let cm = 0*real(frequency) + grid[index]
  let vsd_p = 0*real(frequency) + $vsd_p_op
  let vds_n = 0*real(frequency) + $vds_n_op
  let ibt_dc = 0*real(frequency) + $ibt_op
  let vdd_v = 0*real(frequency) + supply
  wrdata input_alone.txt gm cm vsd_p vds_n ibt_dc vdd_v
  set appendwrite
  let index = index + 1
end
.endc

.end
