drago-rail model Miller run: Miller branches, gate loads and output stage of class_ab
* ----------------------------------------------------------------------------
* miller.sp  class_ab with its pins held at one output-level knot
* ----------------------------------------------------------------------------
* Every pin sits at the level that the levels run found at this knot, so
* the devices carry their own bias at this corner. Each .ac drives one of
* out, gp and gn with the other two held, and reads the currents into all
* three: y_a_b is the current into a per volt on b.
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

* out driven
ac dec 10 1k 10meg
let y_gp_out = -i(vgp)
let y_gn_out = -i(vgn)
let y_out_out = -i(vout)
wrdata miller_out.txt y_gp_out y_gn_out y_out_out

* gp driven
alter @vout[acmag] = 0
alter @vgp[acmag] = 1
ac dec 10 1k 10meg
let y_gp_gp = -i(vgp)
let y_gn_gp = -i(vgn)
let y_out_gp = -i(vout)
wrdata miller_gp.txt y_gp_gp y_gn_gp y_out_gp

* gn driven
alter @vgp[acmag] = 0
alter @vgn[acmag] = 1
ac dec 10 1k 10meg
let y_gp_gn = -i(vgp)
let y_gn_gn = -i(vgn)
let y_out_gn = -i(vout)
wrdata miller_gn.txt y_gp_gn y_gn_gn y_out_gn
.endc
.end
