* ----------------------------------------------------------------------------
* probed.inc  Buffer wiring with current probes on the pair drains
* ----------------------------------------------------------------------------
* The wiring of cells/drago_rail.spice, with 0 V sources between the input
* stage's drains and the summing block, and the gates gp and gn brought out.
* Instance and net names are those of drago_rail.

.subckt drago_probed inp inn out vdd vss en gp gn
xbias vdd vss ibt ibs iab en                             bias_ref
xin   vdd vss inp inn ibt pd1 pd2 nd1 nd2 ips            input_stage
xsum  vdd vss dn1 dn2 dp1 dp2 ibs ips fp fn gp gn        summing
xab   vdd vss fp fn gp gn out iab en                     class_ab

* n pair drains sink from the fold, p pair drains source into the mirror
vpn1  dn1 nd1 0
vpn2  dn2 nd2 0
vpp1  pd1 dp1 0
vpp2  pd2 dp2 0
.ends drago_probed
