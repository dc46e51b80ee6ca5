drago-rail wake from power-down
* ----------------------------------------------------------------------------
* wake.sp  Follower settling after en rises, input at mid-supply and 0.1 V
* ----------------------------------------------------------------------------
.include ../cells/drago_rail.spice

* Supply, up before en rises
vsup  vdd  0    pwl(0 0 10u {vdd})
vgnd  vss  0    0
vmid  mid  0    pwl(0 0 10u {vdd/2})

* Enable low through the ramp, rising at 30 us
ven   enr  0    pwl(0 0 30u 0 30.01u {vdd})
ren   enr  en   1k

* Follower at mid-supply
vinm  srcm 0    pwl(0 0 10u {vdd/2})
rinm  srcm inpm 1k
xmid  inpm outm outm vdd vss en drago_rail
cldm  outm mid  10p
rldm  outm mid  10k

* Follower at 0.1 V
vinl  srcl 0    pwl(0 0 10u 0.1)
rinl  srcl inpl 1k
xlow  inpl outl outl vdd vss en drago_rail
cldl  outl mid  10p
rldl  outl mid  10k

.save v(en) v(srcm) v(outm) v(srcl) v(outl)
+ @m.xmid.xbias.xmr2.msky130_fd_pr__nfet_01v8[id] @m.xlow.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 10u 0
tran 10n 70u 20u 10n
let enable   = v(en)
let in_mid   = v(srcm)
let out_mid  = v(outm)
let iref_mid = @m.xmid.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
let in_low   = v(srcl)
let out_low  = v(outl)
let iref_low = @m.xlow.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
wrdata wake.txt enable in_mid out_mid iref_mid in_low out_low iref_low
.endc
.end
