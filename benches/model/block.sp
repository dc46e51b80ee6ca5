drago-rail model block run: gm, offset and Miller-node gain against common mode
* ----------------------------------------------------------------------------
* block.sp  Input stage with bias_ref, loaded by summing and class_ab
* ----------------------------------------------------------------------------
.include probed.inc
.csparam supply = {vdd}

* Supply and load, as in the openloop bench
vsup  vdd  0    dc {vdd}
vgnd  vss  0    0
vmid  mid  0    dc {vdd/2}
cload out  mid  10p
rload out  mid  10k

* Input drive
.param cm_level = 0
vcm   cm   0    {cm_level}
vac   src  drive dc 0 ac 1
rinp  src  inp  1k
rinn  cm   inn  1k

* DC servo, bench only
* Holds out at mid-supply, so the input difference it leaves is the offset.
* Its loop gain stays below 1e-5 from 1 Hz up.
eerr  err  0    out mid 100
rsrv  err  hold 1g
csrv  hold 0    1k
eadj  drive cm  hold 0 -1

* Enable, high through 1 kohm from t = 0
ven   enr  0    dc {vdd} pwl(0 0 10n {vdd})
ren   enr  en   1k

xdut  inp inn out vdd vss en drago_probed

.control
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 10u 0

* common-mode grid, as in the openloop bench
let top = supply - 0.1
let count = floor(top/0.02 - 1e-6) + 1
let grid = vector(count + 2)
let index = 0
while index < count
  let grid[index] = index*0.02
  let index = index + 1
end
let grid[count] = top
let grid[count + 1] = supply

* op, then the Miller-node gain at 1 Hz, where Cc is still open, and gm at
* 100 kHz, where Cc holds the fold nodes and the pair drains stay put
unset appendwrite
let index = 0
while index < length(grid)
  let value = grid[index]
  set level = $&value
  alterparam cm_level = $level
  reset
  op
  let value = v(inp) - v(inn)
  set offset_op = $&value
  let value = v(out)
  set out_op = $&value
  let value = i(v.xdut.vpn1) + i(v.xdut.vpn2)
  set in_op = $&value
  let value = i(v.xdut.vpp1) + i(v.xdut.vpp2)
  set ip_op = $&value
  let value = @m.xdut.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
  set iref_op = $&value
  let value = v(xdut.fp)
  set fp_op = $&value
  let value = v(xdut.fn)
  set fn_op = $&value
  let value = v(xdut.gp)
  set gp_op = $&value
  let value = v(xdut.gn)
  set gn_op = $&value
  let value = v(xdut.iab)
  set iab_op = $&value
  ac dec 1 1 100k
  let vid = v(inp) - v(inn)
  let gm = (i(v.xdut.vpn1) - i(v.xdut.vpn2) - i(v.xdut.vpp1) + i(v.xdut.vpp2)) / vid
  let av1 = (v(xdut.gp) + v(xdut.gn)) / (2 * vid)
  let cm = 0*real(frequency) + $level
  let offset = 0*real(frequency) + $offset_op
  let out_dc = 0*real(frequency) + $out_op
  let in_dc = 0*real(frequency) + $in_op
  let ip_dc = 0*real(frequency) + $ip_op
  let iref = 0*real(frequency) + $iref_op
  let vdd_v = 0*real(frequency) + supply
  let fp_dc = 0*real(frequency) + $fp_op
  let fn_dc = 0*real(frequency) + $fn_op
  let gp_dc = 0*real(frequency) + $gp_op
  let gn_dc = 0*real(frequency) + $gn_op
  let iab_dc = 0*real(frequency) + $iab_op
  wrdata block.txt gm av1 cm offset out_dc in_dc ip_dc iref vdd_v fp_dc fn_dc gp_dc gn_dc iab_dc
  set appendwrite
  let index = index + 1
end
.endc
.end
