* ----------------------------------------------------------------------------
* hints_take.inc  Last point of the current plot into the node hints
* ----------------------------------------------------------------------------
* Control lines only. The new hints take effect at the next reset. An op plot
* holds scalars, which ngspice refuses to index, so pick stays empty there.

let last = length(v(out)) - 1
set pick = ""
if last > 0
  set pick = "[$&last]"
end
let hint = v(out)$pick
alterparam hint_out = $&hint
let hint = v(inp)$pick
alterparam hint_inp = $&hint
let hint = v(xdut.ibt)$pick
alterparam hint_ibt = $&hint
let hint = v(xdut.ibs)$pick
alterparam hint_ibs = $&hint
let hint = v(xdut.iab)$pick
alterparam hint_iab = $&hint
let hint = v(xdut.dn1)$pick
alterparam hint_dn1 = $&hint
let hint = v(xdut.dn2)$pick
alterparam hint_dn2 = $&hint
let hint = v(xdut.dp1)$pick
alterparam hint_dp1 = $&hint
let hint = v(xdut.dp2)$pick
alterparam hint_dp2 = $&hint
let hint = v(xdut.fp)$pick
alterparam hint_fp = $&hint
let hint = v(xdut.fn)$pick
alterparam hint_fn = $&hint
let hint = v(xdut.gp)$pick
alterparam hint_gp = $&hint
let hint = v(xdut.gn)$pick
alterparam hint_gn = $&hint
let hint = v(xdut.xin.tp)$pick
alterparam hint_tp = $&hint
let hint = v(xdut.xin.tn)$pick
alterparam hint_tn = $&hint
let hint = v(xdut.xin.tsw)$pick
alterparam hint_tsw = $&hint
let hint = v(xdut.xin.vsw)$pick
alterparam hint_vsw = $&hint
let hint = v(xdut.xbias.vgn)$pick
alterparam hint_vgn = $&hint
let hint = v(xdut.xbias.vgp)$pick
alterparam hint_vgp = $&hint
let hint = v(xdut.xbias.st)$pick
alterparam hint_st = $&hint
let hint = v(xdut.xbias.nr)$pick
alterparam hint_nr = $&hint
let hint = v(xdut.xsum.nb)$pick
alterparam hint_sum_nb = $&hint
let hint = v(xdut.xsum.vbnc)$pick
alterparam hint_vbnc = $&hint
let hint = v(xdut.xsum.vbpc)$pick
alterparam hint_vbpc = $&hint
let hint = v(xdut.xab.vabn)$pick
alterparam hint_vabn = $&hint
let hint = v(xdut.xab.vabp)$pick
alterparam hint_vabp = $&hint
let hint = v(xdut.xab.nb)$pick
alterparam hint_ab_nb = $&hint
let hint = v(xdut.xab.xn)$pick
alterparam hint_xn = $&hint
let hint = v(xdut.xab.yp)$pick
alterparam hint_yp = $&hint
