drago-rail gain-of-two supply current with out at ref and near each rail
* ----------------------------------------------------------------------------
* iq.sp  Gain-of-two supply current at three output levels
* ----------------------------------------------------------------------------
.include ../../cells/drago_rail_g2.spice
.include ../../cells/drago_rail.spice

* Supply and load
vsup  vdd  0    pwl(0 0 10u {vdd})
vgnd  vss  0    0
vmid  mid  0    pwl(0 0 10u {vdd/2})
cload out  mid  10p
rload out  mid  10k

* Input at mid-supply, then out to 0.1 V at 30 us and to VDD - 0.1 V at 50 us
vin   src  0    pwl(0 0 10u {vdd/2} 30u {vdd/2} 30.01u {(0.1 + vdd/2)/2} 50u {(0.1 + vdd/2)/2} 50.01u {(vdd - 0.1 + vdd/2)/2})
rinp  src  inp  1k

* Reference, a buffered mid-supply of 10 ohm
vref  refs 0    pwl(0 0 10u {vdd/2})
rref  refs ref  10

* Enable, high through 1 kohm from t = 0
ven   enr  0    dc {vdd} pwl(0 0 10n {vdd})
ren   enr  en   1k

xdut  inp out ref vdd vss en drago_rail_g2

.save i(vsup) v(out) v(vdd) @m.xdut.xbuf.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]

* Only the window from 20 us is kept.
.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 10u 0
tran 10n 70u 20u 50n
let idd  = -i(vsup)
let iref = @m.xdut.xbuf.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
let vdd_v = v(vdd)
let out_v = v(out)
wrdata iq.txt idd iref out_v vdd_v
.endc
.end
