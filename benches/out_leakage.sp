drago-rail output leakage in power-down
* ----------------------------------------------------------------------------
* out_leakage.sp  Output current with en low, out held near each rail
* ----------------------------------------------------------------------------
.include ../cells/drago_rail.spice

* Gear integration, since trapezoidal ringing on the load's capacitor
* alternates by tens of nA from step to step and swamps the leakage.
.option method=gear

* Supply, load held at 0.1 V and then at VDD - 0.1 V
vsup  vdd  0    pwl(0 0 10u {vdd})
vgnd  vss  0    0
vfar  far  0    pwl(0 0 10u 0.1 60u 0.1 60.01u {vdd-0.1})
cload out  far  10p
rload out  far  10k

* Input at mid-supply
vsig  sig  0    pwl(0 0 10u {vdd/2})
rsig  sig  inp  1k

* Enable high through the ramp, low from 30 us
ven   enr  0    pwl(0 0 10n {vdd} 30u {vdd} 30.01u 0)
ren   enr  en   1k

xdut  inp out out vdd vss en drago_rail

.save i(vfar) v(out) v(far) v(en)

* Current out of the pin flows through rload into vfar.
.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 10u 0
tran 10n 100u 38u 50n
let iout = i(vfar)
let enable = v(en)
wrdata out_leakage.txt iout out far enable
.endc
.end
