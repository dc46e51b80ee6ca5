drago-rail gain-of-two gain from ref, output offset and input offset over the swing
* ----------------------------------------------------------------------------
* gain.sp  Gain-of-two gain, output offset and input offset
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

* Input drive
vin   src  0    dc {vdd/2}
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

* ref stepped 0.1 V each way about mid-supply, inp held at mid-supply
let low = supply/2 - 0.1
let high = supply/2 + 0.1
set low = $&low
set high = $&high
dc vref $low $high 0.1
let refs_v = v(refs)
let out_v = v(out)
let ref_v = v(ref)
let inp_v = v(inp)
let iref = @m.xdut.xbuf.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
let vdd_v = 0*v(out) + supply
wrdata gain_ref.txt refs_v out_v ref_v inp_v iref vdd_v

* inp over the levels that take out from 0.1 V to VDD - 0.1 V, ref at mid-supply
* 16 equal steps, with the end half a step past high so that rounding keeps it
let low = (0.1 + supply/2)/2
let high = (supply - 0.1 + supply/2)/2
let step = (high - low)/16
let end = high + step/2
set low = $&low
set end = $&end
set step = $&step
dc vin $low $end $step
let src_v = v(src)
let out_v = v(out)
let offset = v(inp) - v(xdut.inn)
let iref = @m.xdut.xbuf.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
let vdd_v = 0*v(out) + supply
wrdata gain_in.txt src_v out_v offset iref vdd_v
.endc
.end
