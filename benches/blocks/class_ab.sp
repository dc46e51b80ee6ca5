* class_ab block bench: stack headroom and quiescent current
* ----------------------------------------------------------------------------
* class_ab.sp  iab sink Vds and output quiescent current
* ----------------------------------------------------------------------------

vsup  vdd 0 {vdd}
vgnd  vss 0 0
vmid  mid 0 {vdd/2}
.include output_path.inc
.include fold_drive.inc

.control
op
let sink_vds = 1000 * v(xab.vabp)
let iq_p = 1e6 * @m.xab.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
let iq_n = 1e6 * @m.xab.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
let vout = v(out)
echo "iab_sink_vds_mv = $&sink_vds"
echo "iq_out_p_ua = $&iq_p"
echo "iq_out_n_ua = $&iq_n"
echo "out_v = $&vout"
.endc

.end
