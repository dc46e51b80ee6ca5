drago-rail model block run: gm, offset and Miller-node gain against common mode
* ----------------------------------------------------------------------------
* block.sp  Input stage with bias_ref, loaded by summing and class_ab
* ----------------------------------------------------------------------------
* Two more sweeps at each level hold the gates and out, and read the
* currents into gp, gn and inp for a differential and a common-mode drive.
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
vacn  cm   cmn  dc 0 ac 0
rinp  src  inp  1k
rinn  cmn  inn  1k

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

* Gate and output holds, bench only
* 1e-18 F leaves the nodes free for the op and the first sweep; 1 F holds
* them in the second, and the 0 V sources read the currents into them.
chgp  gp   hgp  1e-18
vhgp  hgp  0    0
chgn  gn   hgn  1e-18
vhgn  hgn  0    0
chout out  hout 1e-18
vhout hout mid  0

xdut  inp inn out vdd vss en gp gn drago_probed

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
* 100 kHz, where Cc holds the fold nodes and the pair drains stay put; then
* the held gates, driven differentially and then in common mode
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
  let value = v(gp)
  set gp_op = $&value
  let value = v(gn)
  set gn_op = $&value
  let value = v(xdut.iab)
  set iab_op = $&value
  ac dec 1 1 100k
  let vid = v(inp) - v(inn)
  let gm = (i(v.xdut.vpn1) - i(v.xdut.vpn2) - i(v.xdut.vpp1) + i(v.xdut.vpp2)) / vid
  let av1 = (v(gp) + v(gn)) / (2 * vid)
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
  alter chgp = 1
  alter chgn = 1
  alter chout = 1
  alter @vac[acmag] = 0.5
  alter @vacn[acmag] = 0.5
  ac dec 2 10k 1meg
  let vid = v(inp) - v(inn)
  let into_gp = -i(vhgp) / vid
  let into_gn = -i(vhgn) / vid
  let into_inp = (v(src) - v(inp)) / 1e3 / vid
  let cm = 0*real(frequency) + $level
  wrdata held.txt into_gp into_gn into_inp cm
  alter @vac[acmag] = 1
  alter @vacn[acmag] = 1
  alter @vacn[acphase] = 180
  ac dec 2 10k 1meg
  let vcm = (v(inp) + v(inn)) / 2
  let into_inp = (v(src) - v(inp)) / 1e3 / vcm
  let cm = 0*real(frequency) + $level
  wrdata held_cm.txt into_inp cm
  alter chgp = 1e-18
  alter chgn = 1e-18
  alter chout = 1e-18
  alter @vacn[acmag] = 0
  alter @vacn[acphase] = 0
  set appendwrite
  let index = index + 1
end
.endc
.end
