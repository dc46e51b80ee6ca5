drago-rail gain-of-two loop gain and phase margin against output level
* ----------------------------------------------------------------------------
* loopgain.sp  Gain-of-two loop by double injection at the divider's top
* ----------------------------------------------------------------------------
* The loop is not broken. A voltage and then a current are injected between
* out and the divider's top, and the two return ratios give the loop gain
* T = (Tv Ti - 1) / (Tv + Ti + 2), so the tap keeps its own capacitance and
* out its load and the divider.
.include ../../cells/drago_rail.spice
.csparam supply = {vdd}

* Supply and load
vsup  vdd  0    dc {vdd}
vgnd  vss  0    0
vmid  mid  0    dc {vdd/2}
cload out  mid  10p
rload out  mid  10k

* Input drive, set so that out sits at level
.param level = 0.1
vin   src  0    {(level + vdd/2)/2}
rinp  src  inp  1k

* Reference, a buffered mid-supply of 10 ohm
vref  refs 0    dc {vdd/2}
rref  refs ref  10

* Injection, bench only
vinj  top  out  dc 0 ac 1
iinj  0    out  dc 0 ac 0

* Enable, high through 1 kohm from t = 0
ven   enr  0    dc {vdd} pwl(0 0 10n {vdd})
ren   enr  en   1k

xbuf  inp inn out vdd vss en drago_rail
xdiv  top inn ref vss divider

.control
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 10u 0

* output-level grid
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

* op then ac at each output level, each a plain op
unset appendwrite
let index = 0
while index < length(grid)
  let value = grid[index]
  set level = $&value
  alterparam level = $level
  reset
  op
  let value = @m.xbuf.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
  set iref_op = $&value
  let value = v(out)
  set out_op = $&value
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 1 1g
  let tv = -v(out)/v(top)
  set voltage_run = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1 1g
  let ib = -i(vinj)
  let ti = (1 - ib)/ib
  let tv = {$voltage_run}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let cm = 0*real(frequency) + $level
  let out_dc = 0*real(frequency) + $out_op
  let iref = 0*real(frequency) + $iref_op
  let vdd_v = 0*real(frequency) + supply
  wrdata loopgain.txt loop cm out_dc iref vdd_v
  set appendwrite
  let index = index + 1
end
.endc
.end
