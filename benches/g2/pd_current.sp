drago-rail gain-of-two supply current in power-down
* ----------------------------------------------------------------------------
* pd_current.sp  Gain-of-two supply current with en low, out at ref
* ----------------------------------------------------------------------------
.include ../../cells/drago_rail_g2.spice
.include ../../cells/drago_rail.spice

* Gear integration, since trapezoidal ringing on the load's capacitor
* alternates by tens of nA from step to step and swamps the leakage.
.option method=gear

* Supply and load
vsup  vdd  0    pwl(0 0 10u {vdd})
vgnd  vss  0    0
vmid  mid  0    pwl(0 0 10u {vdd/2})
cload out  mid  10p
rload out  mid  10k

* Input and reference at mid-supply
vsig  sig  0    pwl(0 0 10u {vdd/2})
rsig  sig  inp  1k
vref  refs 0    pwl(0 0 10u {vdd/2})
rref  refs ref  10

* Enable high through the ramp, low from 30 us
ven   enr  0    pwl(0 0 10n {vdd} 30u {vdd} 30.01u 0)
ren   enr  en   1k

xdut  inp out ref vdd vss en drago_rail_g2

.save i(vsup) v(en) @m.xdut.xbuf.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]

* Only the window from 50 us, 20 us after en falls, is kept.
.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 10u 0
tran 10n 80u 50u 50n
let idd  = -i(vsup)
let iref = @m.xdut.xbuf.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
let enable = v(en)
wrdata pd_current.txt idd iref enable
.endc
.end
