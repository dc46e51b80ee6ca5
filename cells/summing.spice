* ----------------------------------------------------------------------------
* summing.spice  Folded-cascode summing circuit with cascoded NMOS mirror
* ----------------------------------------------------------------------------

.subckt summing vdd vss dn1 dn2 dp1 dp2 ibs ips fp fn gp gn

* bias from ibs
xmsd  ibs ibs vdd vdd  sky130_fd_pr__pfet_01v8 w=13.5  l=6     as=3.915  ad=3.915  ps=27.58   pd=27.58  $ diode for ibs, 2.19 uA at tt, 1/10.7 of a top source
xmsc1 nb  ibs vdd vdd  sky130_fd_pr__pfet_01v8 w=6.75  l=6     as=1.9575  ad=1.9575  ps=14.08   pd=14.08  $ copy into the NMOS bias diode, 1.15 uA at tt
xmnb  nb  nb  vss vss  sky130_fd_pr__nfet_01v8     w=1   l=4   as=0.29  ad=0.29  ps=2.58   pd=2.58  $ NMOS bias diode
xmsc2 vbnc ibs vdd vdd sky130_fd_pr__pfet_01v8 w=6.75  l=6     as=1.9575  ad=1.9575  ps=14.08   pd=14.08  $ copy into the NMOS cascode diode, 1.14 uA at tt
xmncd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6   l=4.5     as=0.174  ad=0.174  ps=1.78    pd=1.78  $ strong inversion at L 4.5, holds the mirror Vds at 0.19 V at tt, so the mirror keeps 51 mV over its Vdsat and the p pair 40 mV over its own at CM 0 V at their worst crossings
xmnc1 vbpc nb  vss vss sky130_fd_pr__nfet_01v8     w=1   l=4   as=0.29  ad=0.29  ps=2.58   pd=2.58  $ sink for the PMOS cascode diode
xmpcd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7   l=2     as=0.203  ad=0.203  ps=1.98    pd=1.98  $ strong inversion, sets the source Vsd near 0.22 V at tt

* top sources
xmsp1 dn1 ibs vdd vdd  sky130_fd_pr__pfet_01v8 w=145  l=6     as=42.05  ad=42.05  ps=290.58  pd=290.58  $ 21.9 uA at tt; less its sink, 15.9 uA, 28% over the whole tail at CM 0 V (24% at fs_cold); 870 um2 for offset
xmsp2 dn2 ibs vdd vdd  sky130_fd_pr__pfet_01v8 w=145  l=6     as=42.05  ad=42.05  ps=290.58  pd=290.58  $ matched to xmsp1

* p share sinks at the top nodes
xmqd  ips ips vss vss  sky130_fd_pr__nfet_01v8_lvt w=1.1 l=16 as=0.319 ad=0.319 ps=2.78 pd=2.78  $ diode for the p share from ips, 1.52 uA at tt, CM 0 V
xmq1  dn1 ips vss vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=2 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ 4 x xmqd, takes half the p pair's share from dn1 (6.06 uA at tt, CM 0 V, none once the n pair has the tail), so the control current stays 15.8 to 15.9 uA at every CM; L 16 for little gm and flicker
xmq2  dn2 ips vss vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=2 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ matched to xmq1

* PMOS cascodes
xmcp1 gp  vbpc dn1 vdd sky130_fd_pr__pfet_01v8_lvt w=160   l=2     as=46.4   ad=46.4   ps=320.58  pd=320.58  $ weak inversion, 15.9 uA at tt, leaves gp room for Mp: 81 mV over Vdsat at ff_hot, CM 0 V
xmcp2 fp  vbpc dn2 vdd sky130_fd_pr__pfet_01v8_lvt w=160   l=2     as=46.4   ad=46.4   ps=320.58  pd=320.58  $ matched to xmcp1

* NMOS cascodes
xmcn1 gn  vbnc dp1 vss sky130_fd_pr__nfet_01v8_lvt w=40    l=2     as=11.6   ad=11.6   ps=80.58   pd=80.58    $ weak inversion, little headroom taken from gn
xmcn2 fn  vbnc dp2 vss sky130_fd_pr__nfet_01v8_lvt w=40    l=2     as=11.6   ad=11.6   ps=80.58   pd=80.58    $ matched to xmcn1

* bottom mirror, gates at fn
xmmn1 dp1 fn  vss vss  sky130_fd_pr__nfet_01v8_lvt w=40    l=4     as=11.6   ad=11.6   ps=80.58   pd=80.58  $ lvt for a fifth of the flicker, 160 um2 and W/L 10 for offset; 22.1 uA at CM 0 V, 15.8 uA at mid-supply at tt
xmmn2 dp2 fn  vss vss  sky130_fd_pr__nfet_01v8_lvt w=40    l=4     as=11.6   ad=11.6   ps=80.58   pd=80.58    $ matched to xmmn1

* wire loads (estimates)
cdn1  dn1 vss 20f
cdn2  dn2 vss 20f
cdp1  dp1 vss 20f
cdp2  dp2 vss 20f

.ends summing
