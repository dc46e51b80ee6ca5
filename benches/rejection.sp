drago-rail supply and common-mode rejection at three common-mode levels
* ----------------------------------------------------------------------------
* rejection.sp  PSRR and CMRR from open-loop gain ratios
* ----------------------------------------------------------------------------
.include ../cells/drago_rail.spice
.csparam supply = {vdd}

* Supply and load
* Every ac magnitude starts at 0 and is set by alter before each .ac run.
vsup  vdd  0    dc {vdd} ac 0
vgnd  vss  0    dc 0       ac 0
vmid  mid  0    dc {vdd/2}
cload out  mid  10p
rload out  mid  10k

* Input drive
.param cm_level = 0.1
vcm   cm   0    dc {cm_level} ac 0
vac   src  drive dc 0 ac 0
rinp  src  inp  1k
rinn  cm   inn  1k

* DC servo, bench only
* A gain of 100 on out - vdd/2, low-passed at 0.16 pHz, pulls drive so that
* out sits at mid-supply. Its loop gain stays below 1e-5 from 1 Hz up.
eerr  err  0    out mid 100
rsrv  err  hold 1g
csrv  hold 0    1k
eadj  drive cm  hold 0 -1

* Enable, high through 1 kohm from t = 0
ven   enr  0    dc {vdd} pwl(0 0 10n {vdd})
ren   enr  en   1k

xdut  inp inn out vdd vss en drago_rail

.control
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 10u 0

* common-mode levels
let levels = vector(3)
let levels[0] = 0.1
let levels[1] = supply/2
let levels[2] = supply - 0.1
let index = 0

* one op at each level, then one .ac for each driven source
unset appendwrite
while index < length(levels)
  let value = levels[index]
  set level = $&value
  alterparam cm_level = $level
  reset
  op
  let value = v(out)
  set out_op = $&value
  let value = @m.xdut.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
  set iref_op = $&value

  * differential input
  alter @vac[acmag] = 1
  ac dec 10 1 10meg
  let dm_gain = v(out)/(v(inp) - v(inn))
  let cm = 0*real(frequency) + $level
  let out_dc = 0*real(frequency) + $out_op
  let iref = 0*real(frequency) + $iref_op
  let vdd_v = 0*real(frequency) + supply
  wrdata rejection.txt dm_gain cm out_dc iref vdd_v
  set appendwrite
  alter @vac[acmag] = 0

  * positive supply
  alter @vsup[acmag] = 1
  ac dec 10 1 10meg
  let vdd_gain = v(out)/v(vdd)
  let cm = 0*real(frequency) + $level
  let out_dc = 0*real(frequency) + $out_op
  let iref = 0*real(frequency) + $iref_op
  let vdd_v = 0*real(frequency) + supply
  wrdata rejection.txt vdd_gain cm out_dc iref vdd_v
  alter @vsup[acmag] = 0

  * negative supply
  alter @vgnd[acmag] = 1
  ac dec 10 1 10meg
  let vss_gain = v(out)/v(vss)
  let cm = 0*real(frequency) + $level
  let out_dc = 0*real(frequency) + $out_op
  let iref = 0*real(frequency) + $iref_op
  let vdd_v = 0*real(frequency) + supply
  wrdata rejection.txt vss_gain cm out_dc iref vdd_v
  alter @vgnd[acmag] = 0

  * both inputs together
  alter @vcm[acmag] = 1
  ac dec 10 1 10meg
  let cm_gain = v(out)/v(cm)
  let cm = 0*real(frequency) + $level
  let out_dc = 0*real(frequency) + $out_op
  let iref = 0*real(frequency) + $iref_op
  let vdd_v = 0*real(frequency) + supply
  wrdata rejection.txt cm_gain cm out_dc iref vdd_v
  alter @vcm[acmag] = 0

  let index = index + 1
end
.endc
.end
