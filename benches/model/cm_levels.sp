drago-rail model common-mode levels run: pin levels with out servoed at mid-supply
* ----------------------------------------------------------------------------
* cm_levels.sp  The buffer open loop at each common-mode knot
* ----------------------------------------------------------------------------
* Knots sit at CM = k VDD / 20, k = 0 to 20, those of the input stage. The
* class_ab pins found here set miller.sp for the stage against common mode.
.include ../../cells/drago_rail.spice
.csparam supply = {vdd}

* Supply and load, as in the openloop bench
vsup  vdd  0    dc {vdd}
vgnd  vss  0    0
vmid  mid  0    dc {vdd/2}
cload out  mid  10p
rload out  mid  10k

* Input drive
.param cm_level = 0
vcm   cm   0    {cm_level}
rinp  drive inp  1k
rinn  cm   inn  1k

* DC servo, bench only, as in the openloop bench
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

* one plain op at each knot
unset appendwrite
let step = supply/20
let index = 0
while index <= 20
  let value = index*step
  set level = $&value
  alterparam cm_level = $level
  reset
  op
  let knot = $level
  let out_dc = v(out)
  let fp_dc = v(xdut.fp)
  let fn_dc = v(xdut.fn)
  let gp_dc = v(xdut.gp)
  let gn_dc = v(xdut.gn)
  let iab_dc = v(xdut.iab)
  let iref = @m.xdut.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
  let vdd_v = supply
  wrdata cm_levels.txt knot out_dc fp_dc fn_dc gp_dc gn_dc iab_dc iref vdd_v
  set appendwrite
  let index = index + 1
end
.endc
.end
