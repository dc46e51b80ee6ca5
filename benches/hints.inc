* ----------------------------------------------------------------------------
* hints.inc  Node hints that carry one operating point to the next
* ----------------------------------------------------------------------------
* Every .op starts from these node values. hints_take.inc fills them, first
* from the last point of a ramped transient and then from each operating
* point solved, and the next reset applies them.

.param hint_out     = 0
.param hint_inp     = 0
.param hint_ibt     = 0
.param hint_ibs     = 0
.param hint_iab     = 0
.param hint_dn1     = 0
.param hint_dn2     = 0
.param hint_dp1     = 0
.param hint_dp2     = 0
.param hint_fp      = 0
.param hint_fn      = 0
.param hint_gp      = 0
.param hint_gn      = 0
.param hint_tp      = 0
.param hint_tn      = 0
.param hint_tsw     = 0
.param hint_vsw     = 0
.param hint_vgn     = 0
.param hint_vgp     = 0
.param hint_st      = 0
.param hint_nr      = 0
.param hint_sum_nb  = 0
.param hint_vbnc    = 0
.param hint_vbpc    = 0
.param hint_vabn    = 0
.param hint_vabp    = 0
.param hint_ab_nb   = 0
.param hint_xn      = 0
.param hint_yp      = 0

.nodeset
+ v(out)={hint_out}
+ v(inp)={hint_inp}
+ v(xdut.ibt)={hint_ibt}
+ v(xdut.ibs)={hint_ibs}
+ v(xdut.iab)={hint_iab}
+ v(xdut.dn1)={hint_dn1}
+ v(xdut.dn2)={hint_dn2}
+ v(xdut.dp1)={hint_dp1}
+ v(xdut.dp2)={hint_dp2}
+ v(xdut.fp)={hint_fp}
+ v(xdut.fn)={hint_fn}
+ v(xdut.gp)={hint_gp}
+ v(xdut.gn)={hint_gn}
+ v(xdut.xin.tp)={hint_tp}
+ v(xdut.xin.tn)={hint_tn}
+ v(xdut.xin.tsw)={hint_tsw}
+ v(xdut.xin.vsw)={hint_vsw}
+ v(xdut.xbias.vgn)={hint_vgn}
+ v(xdut.xbias.vgp)={hint_vgp}
+ v(xdut.xbias.st)={hint_st}
+ v(xdut.xbias.nr)={hint_nr}
+ v(xdut.xsum.nb)={hint_sum_nb}
+ v(xdut.xsum.vbnc)={hint_vbnc}
+ v(xdut.xsum.vbpc)={hint_vbpc}
+ v(xdut.xab.vabn)={hint_vabn}
+ v(xdut.xab.vabp)={hint_vabp}
+ v(xdut.xab.nb)={hint_ab_nb}
+ v(xdut.xab.xn)={hint_xn}
+ v(xdut.xab.yp)={hint_yp}
