* drago_rail start-up from a 10 us supply ramp
* ----------------------------------------------------------------------------
* startup.sp  Reference start-up from a supply ramp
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

.save @m.xdut.xbias.xmr2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]

.control
tran 10n 40u 0 50n
let iref   = @m.xdut.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
let istart = @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata startup.txt iref istart
.endc

.end
