* ----------------------------------------------------------------------------
* output_path.inc  Summing and class-AB blocks from bench bias currents
* ----------------------------------------------------------------------------
* Shared by the block benches. Bias currents come from bench sinks at the
* design value (2 uA each), so bias_ref is not in the loop.

* Enable, high through 1 kohm from t = 0
ven   enr  0    dc {vdd} pwl(0 0 10n {vdd})
ren   enr  en   1k

ibs   ibs  vss 2u
iab   iab  vss 2u

xsum  vdd vss dn1 dn2 dp1 dp2 ibs ips fp fn gp gn  summing
xab   vdd vss fp fn gp gn out iab en           class_ab

* ---- load -----------------------------------------------------------------------
rload out mid 10k
cload out mid 10p
