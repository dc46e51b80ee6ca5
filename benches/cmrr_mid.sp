drago-rail common-mode rejection at mid-supply
* ----------------------------------------------------------------------------
* cmrr_mid.sp  CMRR at 10 Hz from open-loop gain ratios
* ----------------------------------------------------------------------------
* The set-up of rejection.sp at the single common-mode level VDD/2. CMRR is
* read at 10 Hz, below the open-loop pole, where both gains are near their
* DC values.
.include ../cells/drago_rail.spice
.csparam supply = {vdd}

* Supply and load
vsup  vdd  0    dc {vdd}
vgnd  vss  0    dc 0
vmid  mid  0    dc {vdd/2}
cload out  mid  10p
rload out  mid  10k

* Input drive
* Both ac magnitudes start at 0 and are set by alter before each .ac run.
vcm   cm   0    dc {vdd/2} ac 0
vac   src  drive dc 0 ac 0
rinp  src  inp  1k
rinn  cm   inn  1k

* DC servo, bench only
* A gain of 100 on out - vdd/2, low-passed at 0.16 pHz, pulls drive so that
* out sits at mid-supply whatever the sample's offset. Its loop gain stays
* below 1e-5 from 1 Hz up.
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

op
let value = v(out)
set out_op = $&value
let value = @m.xdut.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
set iref_op = $&value
let value = v(cm)
set cm_op = $&value

* differential input
unset appendwrite
alter @vac[acmag] = 1
ac dec 10 1 1k
let dm_gain = v(out)/(v(inp) - v(inn))
let cm = 0*real(frequency) + $cm_op
let out_dc = 0*real(frequency) + $out_op
let iref = 0*real(frequency) + $iref_op
let vdd_v = 0*real(frequency) + supply
wrdata cmrr_mid.txt dm_gain cm out_dc iref vdd_v
set appendwrite
alter @vac[acmag] = 0

* both inputs together, with the share of the drive that reaches the pair gates
alter @vcm[acmag] = 1
ac dec 10 1 1k
let cm_gain = v(out)/v(cm)
let cm_reach = (v(inp) + v(inn))/(2*v(cm))
let cm = 0*real(frequency) + $cm_op
let out_dc = 0*real(frequency) + $out_op
let iref = 0*real(frequency) + $iref_op
let vdd_v = 0*real(frequency) + supply
wrdata cmrr_mid.txt cm_gain cm_reach cm out_dc iref vdd_v
alter @vcm[acmag] = 0
.endc
.end
