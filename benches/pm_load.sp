drago-rail follower phase margin against load capacitance
* ----------------------------------------------------------------------------
* pm_load.sp  Follower loop gain at mid-supply, load capacitance stepped
* ----------------------------------------------------------------------------
.include ../cells/drago_rail.spice
.csparam supply = {vdd}

* Supply and load
vsup  vdd  0    dc {vdd}
vgnd  vss  0    0
vmid  mid  0    dc {vdd/2}
cload out  mid  {load}
rload out  mid  10k

* Input drive at mid-supply, load stepped
.param load = 10p
vin   src  0    {vdd/2}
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

* load capacitance, 10 pF to 1 nF in a 1-2.2-4.7 series
let loads = vector(7)
let loads[0] = 10p
let loads[1] = 22p
let loads[2] = 47p
let loads[3] = 100p
let loads[4] = 220p
let loads[5] = 470p
let loads[6] = 1n

unset appendwrite
let index = 0
while index < length(loads)
  let value = loads[index]
  set load = $&value
  alterparam load = $load
  reset
  op
  let value = @m.xdut.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
  set iref_op = $&value
  let value = v(out)
  set out_op = $&value
  ac dec 20 1 1g
  let loop = -v(out)/v(inn)
  let cload_f = 0*real(frequency) + $load
  let out_dc = 0*real(frequency) + $out_op
  let iref = 0*real(frequency) + $iref_op
  let vdd_v = 0*real(frequency) + supply
  wrdata pm_load.txt loop cload_f out_dc iref vdd_v
  set appendwrite
  let index = index + 1
end
.endc
.end
