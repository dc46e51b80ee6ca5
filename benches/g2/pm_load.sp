drago-rail gain-of-two phase margin against load capacitance
* ----------------------------------------------------------------------------
* pm_load.sp  Gain-of-two loop at mid-supply, load capacitance stepped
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
cload out  mid  {load}
rload out  mid  10k

* Input drive at mid-supply, load stepped
.param load = 10p
vin   src  0    {vdd/2}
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

* load capacitance, 10 pF to 1 nF in a 1-2.2-4.7 series
let loads = vector(7)
let loads[0] = 10p
let loads[1] = 22p
let loads[2] = 47p
let loads[3] = 100p
let loads[4] = 220p
let loads[5] = 470p
let loads[6] = 1n

* op then ac at each load, each a plain op
unset appendwrite
let index = 0
while index < length(loads)
  let value = loads[index]
  set load = $&value
  alterparam load = $load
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
