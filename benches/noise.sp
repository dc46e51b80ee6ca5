drago-rail follower input noise spectrum at three input levels
* ----------------------------------------------------------------------------
* noise.sp  Follower noise referred to the input source
* ----------------------------------------------------------------------------
.include ../cells/drago_rail.spice
.csparam supply = {vdd}

* Sparse 1.3 is named, because KLU breaks .noise
.option sparse

* Supply and load
vsup  vdd  0    dc {vdd}
vgnd  vss  0    0
vmid  mid  0    dc {vdd/2}
cload out  mid  10p
rload out  mid  10k

* Input level, with the ac value that .noise needs
.param level = {vdd/2}
vin   src  0    dc {level} ac 1 pwl(0 0 10u {level})
rinp  src  inp  1k
vfb   out  inn  0

* Enable, high through 1 kohm from t = 0
ven   enr  0    dc {vdd} pwl(0 0 10n {vdd})
ren   enr  en   1k

xdut  inp inn out vdd vss en drago_rail

.control
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 10u 0

* levels 0.1 V, mid-supply and VDD - 0.1 V, mid-supply first
let grid = vector(3)
let grid[0] = supply/2
let grid[1] = 0.1
let grid[2] = supply - 0.1

* op then the spectrum at each level, each a plain op
* 10 per decade from 0.1 Hz puts 1 kHz and 10 kHz exactly on points and
* covers the 0.5 Hz to 150 Hz band. A swept .noise leaves its integrated plot
* current, and the spectrum is the plot made just before it.
unset appendwrite
setplot const
let index = 0
while index < length(grid)
  let value = grid[index]
  set level = $&value
  alterparam level = $level
  reset
  op
  let value = @m.xdut.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
  set iref_op = $&value
  reset
  noise v(out) vin dec 10 0.1 10meg 1
  setplot previous
  let cm = 0*real(frequency) + $level
  let iref = 0*real(frequency) + $iref_op
  let vdd_v = 0*real(frequency) + supply
  wrdata noise.txt all
  set appendwrite
  setplot const
  let index = index + 1
end
.endc
.end
