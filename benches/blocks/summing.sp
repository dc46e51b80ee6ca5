* summing block bench: fold-node and cascode headroom
* ----------------------------------------------------------------------------
* summing.sp  Headroom of sources, cascodes and mirror at mid common mode
* ----------------------------------------------------------------------------

vsup  vdd 0 {vdd}
vgnd  vss 0 0
vmid  mid 0 {vdd/2}
.include output_path.inc
.include fold_drive.inc

.control
op
let source_vsd  = 1000 * (v(vdd) - v(dn1))
let pcasc_vsd   = 1000 * (v(dn1) - v(gp))
let ncasc_vds   = 1000 * (v(gn) - v(dp1))
let mirror_vds  = 1000 * v(dp1)
echo "source_vsd_mv = $&source_vsd"
echo "pcascode_vsd_mv = $&pcasc_vsd"
echo "ncascode_vds_mv = $&ncasc_vds"
echo "mirror_vds_mv = $&mirror_vds"
.endc

.end
