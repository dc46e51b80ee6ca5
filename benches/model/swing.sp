drago-rail model swing run: output limits of the buffer under its load
* ----------------------------------------------------------------------------
* swing.sp  Open loop, overdriven high and then low
* ----------------------------------------------------------------------------
.include ../../cells/drago_rail.spice

* Supply and load, ramped as in the swing bench
vsup  vdd  0    pwl(0 0 10u {vdd})
vgnd  vss  0    0
vmid  mid  0    pwl(0 0 10u {vdd/2})
cload out  mid  10p
rload out  mid  10k

* 50 mV of input difference, reversed at 40 us
vcm   cm   0    pwl(0 0 10u {vdd/2})
vdif  src  cm   pwl(0 0.05 40u 0.05 40.01u -0.05)
rinp  src  inp  1k
rinn  cm   inn  1k

* Enable, high through 1 kohm from t = 0
ven   enr  0    dc {vdd} pwl(0 0 10n {vdd})
ren   enr  en   1k

xdut  inp inn out vdd vss en drago_rail

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 10u 0
tran 100n 80u
wrdata swing.txt out vdd
.endc
.end
