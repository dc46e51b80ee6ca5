* summing block bench: fold-node and cascode headroom
* ----------------------------------------------------------------------------
* summing.sp  Headroom of sources, cascodes and mirror at mid common mode
* ----------------------------------------------------------------------------

vsup  vdd 0 {vdd}
vgnd  vss 0 0
vmid  mid 0 {vdd/2}
.include output_path.inc
.include fold_drive.inc

* ---- mirror pole ---------------------------------------------------------------
* An ac current into the mirror's input fold node. The gate fn answers as
* 1 / (gm + sC), so its -3 dB point is the mirror's pole.
iprobe dp2 vss dc 0 ac 1u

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

ac dec 50 1k 1g
meas ac gate_low find vdb(fn) at=1k
let gate_corner = gate_low - 3
meas ac mirror_pole when vdb(fn)=$&gate_corner fall=1
let mirror_pole_mhz = mirror_pole / 1e6
echo "mirror_pole_mhz = $&mirror_pole_mhz"
.endc

.end
