drago-rail model gain-of-two closed-loop response from inp
* ----------------------------------------------------------------------------
* g2_bandwidth.sp  The Verilog-A model with the kit divider, gain of two
* ----------------------------------------------------------------------------
* Sources, load and reference are those of benches/g2/bandwidth.sp. The
* divider is the kit's, from the cells, as in drago_rail_g2.
.include model.inc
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

ndut  inp inn out vdd vss drago_model
xdiv  out inn ref vss divider

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 10u 0
op
let value = v(out)
set out_op = $&value
ac dec 50 1 1g
let gain = v(out)/v(src)
let out_dc = 0*real(frequency) + $out_op
let vdd_v = 0*real(frequency) + supply
wrdata bandwidth.txt gain out_dc vdd_v
.endc
.end
