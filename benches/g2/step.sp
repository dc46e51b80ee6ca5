drago-rail gain-of-two settling after a 0.8 V output step
* ----------------------------------------------------------------------------
* step.sp  Gain-of-two step response, rising and falling
* ----------------------------------------------------------------------------
.include ../../cells/drago_rail_g2.spice
.include ../../cells/drago_rail.spice

* The 0.8 mV settling band is below the default reltol at 1.3 V
.option reltol=1e-4

* Supply and load
* The supply ramps from 0 V in 10 us so that the reference starts as it will
* on the chip. mid and ref follow it, so that the load never feeds out above
* vdd.
vsup  vdd  0    pwl(0 0 10u {vdd})
vgnd  vss  0    0
vmid  mid  0    pwl(0 0 10u {vdd/2})
cload out  mid  10p
rload out  mid  10k

* Input steps of 0.4 V at 30 us and 45 us
vin   src  0    pwl(0 {vdd/2-0.2} 30u {vdd/2-0.2} 30.01u {vdd/2+0.2} 45u {vdd/2+0.2} 45.01u {vdd/2-0.2})
rinp  src  inp  1k

* Reference, a buffered mid-supply of 10 ohm
vref  refs 0    pwl(0 0 10u {vdd/2})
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
tran 10n 60u 0 10n
wrdata step.txt src out vdd
.endc
.end
