drago-rail follower distortion on transistors, 0.4 Vpp at 1 kHz about mid-supply
* ----------------------------------------------------------------------------
* thd_mid.sp  Follower THD for a small sine about mid-supply
* ----------------------------------------------------------------------------
* The sine starts once the supply and bias have settled, two periods settle,
* and the last eight are kept.
.include ../cells/drago_rail.spice
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

* Supply and load
vsup  vdd  0    pwl(0 0 10u {vdd})
vgnd  vss  0    0
vmid  mid  0    pwl(0 0 10u {vdd/2})
cload out  mid  10p
rload out  mid  10k

* 0.4 Vpp about mid-supply from 100 us, through the source resistance
vin   base 0    pwl(0 0 10u {vdd/2})
vsin  src  base dc 0 sin(0 0.2 1k 100u)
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
tran 0.5u 10.1m 0 0.5u
linearize out vdd
wrdata thd_mid.txt out vdd
.endc
.end
