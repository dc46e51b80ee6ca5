drago-rail gain-of-two closed-loop response from inp
* ----------------------------------------------------------------------------
* bandwidth.sp  Gain-of-two closed-loop gain and phase, out at mid-supply
* ----------------------------------------------------------------------------
.include ../../cells/drago_rail_g2.spice
.include ../../cells/drago_rail.spice
.csparam supply = {vdd}

* Supply and load
vsup  vdd  0    dc {vdd}
vgnd  vss  0    0
vmid  mid  0    dc {vdd/2}
cload out  mid  10p
rload out  mid  10k

* Input drive at mid-supply
vin   src  0    dc {vdd/2} ac 1
rinp  src  inp  1k

* Reference, a buffered mid-supply of 10 ohm
vref  refs 0    dc {vdd/2}
rref  refs ref  10

* Enable, high through 1 kohm from t = 0
ven   enr  0    dc {vdd} pwl(0 0 10n {vdd})
ren   enr  en   1k

xdut  inp out ref vdd vss en drago_rail_g2

.control
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 10u 0
op
let value = v(out)
set out_op = $&value
let value = @m.xdut.xbuf.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
set iref_op = $&value
ac dec 50 1 1g
let gain = v(out)/v(src)
let out_dc = 0*real(frequency) + $out_op
let iref = 0*real(frequency) + $iref_op
let vdd_v = 0*real(frequency) + supply
wrdata bandwidth.txt gain out_dc iref vdd_v
.endc
.end
