* drago_rail quiescent supply current
* ----------------------------------------------------------------------------
* iq.sp  Quiescent supply current, input at mid-supply
* ----------------------------------------------------------------------------
.include ../cells/drago_rail.spice

* ---- supply and mid-supply ramps ------------------------------------------------
vsup  vdd 0 pwl(0 0 10u {vdd})
vgnd  vss 0 0
vmid  mid 0 pwl(0 0 10u {vdd/2})

* ---- follower -------------------------------------------------------------------
vsig  sig 0 pwl(0 0 10u {vdd/2})
rsig  sig inp 1k
* Enable, high through 1 kohm from t = 0
ven   enr  0    dc {vdd} pwl(0 0 10n {vdd})
ren   enr  en   1k

xdut  inp out out vdd vss en drago_rail
rload out mid 10k
cload out mid 10p

.save i(vsup) @m.xdut.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]

* Only the window from 30 us to 50 us is kept, after the 10 us ramp and 20 us
* of settling.
.control
tran 10n 50u 30u 50n
let idd  = -i(vsup)
let iref = @m.xdut.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata iq.txt idd iref
.endc

.end
