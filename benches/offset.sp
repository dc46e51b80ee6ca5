drago-rail follower offset at five input levels
* ----------------------------------------------------------------------------
* offset.sp  Follower offset from 0.1 V to VDD - 0.1 V
* ----------------------------------------------------------------------------
.include ../cells/drago_rail.spice

* Supply and load
* The supply ramps from 0 V in 10 us so that the reference starts as it will
* on the chip. mid follows it, so that the load never feeds out above vdd.
vsup  vdd  0    pwl(0 0 10u {vdd})
vgnd  vss  0    0
vmid  mid  0    pwl(0 0 10u {vdd/2})
cload out  mid  10p
rload out  mid  10k

* Input held 10 us or more at each level: 0.1 V, mid-supply - 0.2 V,
* mid-supply, mid-supply + 0.2 V and VDD - 0.1 V
vin   src  0    pwl(0 0.1 30u 0.1 30.01u {vdd/2-0.2} 40u {vdd/2-0.2} 40.01u {vdd/2}
+               50u {vdd/2} 50.01u {vdd/2+0.2} 60u {vdd/2+0.2} 60.01u {vdd-0.1})
rinp  src  inp  1k
vfb   out  inn  0

* Enable, high through 1 kohm from t = 0
ven   enr  0    dc {vdd} pwl(0 0 10n {vdd})
ren   enr  en   1k

xdut  inp inn out vdd vss en drago_rail

.control
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 10u 0
tran 100n 70u
wrdata offset.txt src out vdd
.endc
.end
