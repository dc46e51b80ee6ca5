drago-rail model Miller run: Cc, Rz, gate load and output stage of class_ab
* ----------------------------------------------------------------------------
* miller.sp  class_ab with its pins held at the block run's levels
* ----------------------------------------------------------------------------
* Every pin sits at the level that the block run found at mid-supply, so
* the devices carry their own bias at this corner. The first .ac drives out
* and reads the Rz and Cc branches into the gates; the second drives both
* gates and reads the output stage's transconductance and the gate load.
.include levels.inc

vsup  vdd  0    {vdd}
vgnd  vss  0    0
vfp   fp   0    {level_fp}
vfn   fn   0    {level_fn}
viab  iab  0    {level_iab}
vgp   gp   0    dc {level_gp} ac 0
vgn   gn   0    dc {level_gn} ac 0
vout  out  0    dc {level_out} ac 1

* Enable, high through 1 kohm from t = 0
ven   enr  0    dc {vdd} pwl(0 0 10n {vdd})
ren   enr  en   1k

xab   vdd vss fp fn gp gn out iab en class_ab

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 10u 0
op

* out driven, gates held
ac dec 10 1k 10meg
let branch = i(vgp) + i(vgn)
let output = -i(vout)
wrdata miller_out.txt branch output

* gates driven together, out held
alter @vout[acmag] = 0
alter @vgp[acmag] = 1
alter @vgn[acmag] = 1
ac dec 10 1k 10meg
let gate = -(i(vgp) + i(vgn))
let drive = -i(vout)
wrdata miller_gate.txt gate drive
.endc
.end
