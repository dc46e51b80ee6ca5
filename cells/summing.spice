* ----------------------------------------------------------------------------
* summing.spice  Folded-cascode summing circuit with cascoded NMOS mirror
* ----------------------------------------------------------------------------

.subckt summing vdd vss dn1 dn2 dp1 dp2 ibs fp fn gp gn

* bias from ibs
xmsd  ibs ibs vdd vdd  sky130_fd_pr__pfet_01v8 w=13.5  l=6     as=3.915  ad=3.915  ps=27.58   pd=27.58    $ diode for ibs, 1/7 of a source
xmsc1 nb  ibs vdd vdd  sky130_fd_pr__pfet_01v8 w=13.5  l=6     as=3.915  ad=3.915  ps=27.58   pd=27.58    $ copy into the NMOS bias diode
xmnb  nb  nb  vss vss  sky130_fd_pr__nfet_01v8     w=2   l=4   as=0.58  ad=0.58  ps=4.58   pd=4.58   $ NMOS bias diode
xmsc2 vbnc ibs vdd vdd sky130_fd_pr__pfet_01v8 w=13.5  l=6     as=3.915  ad=3.915  ps=27.58   pd=27.58    $ copy into the NMOS cascode diode
xmncd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6   l=2     as=0.174  ad=0.174  ps=1.78    pd=1.78      $ strong inversion, sets the mirror Vds near 0.19 V
xmnc1 vbpc nb  vss vss sky130_fd_pr__nfet_01v8     w=2   l=4   as=0.58  ad=0.58  ps=4.58   pd=4.58   $ sink for the PMOS cascode diode
xmpcd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4   l=2     as=0.406  ad=0.406  ps=3.38    pd=3.38       $ strong inversion, sets the source Vsd near 0.24 V

* top sources, 14 uA each
xmsp1 dn1 ibs vdd vdd  sky130_fd_pr__pfet_01v8 w=94.5  l=6     as=27.41  ad=27.41  ps=189.58  pd=189.58   $ 567 um2 for offset, 8 uA left in a fold node with the whole tail in it
xmsp2 dn2 ibs vdd vdd  sky130_fd_pr__pfet_01v8 w=94.5  l=6     as=27.41  ad=27.41  ps=189.58  pd=189.58   $ matched to xmsp1

* PMOS cascodes
xmcp1 gp  vbpc dn1 vdd sky130_fd_pr__pfet_01v8_lvt w=160   l=2     as=46.4   ad=46.4   ps=320.58  pd=320.58   $ weak inversion, leaves gp room for Mp at ff_hot
xmcp2 fp  vbpc dn2 vdd sky130_fd_pr__pfet_01v8_lvt w=160   l=2     as=46.4   ad=46.4   ps=320.58  pd=320.58   $ matched to xmcp1

* NMOS cascodes
xmcn1 gn  vbnc dp1 vss sky130_fd_pr__nfet_01v8_lvt w=40    l=2     as=11.6   ad=11.6   ps=80.58   pd=80.58    $ weak inversion, little headroom taken from gn
xmcn2 fn  vbnc dp2 vss sky130_fd_pr__nfet_01v8_lvt w=40    l=2     as=11.6   ad=11.6   ps=80.58   pd=80.58    $ matched to xmcn1

* bottom mirror, gates at fn
xmmn1 dp1 fn  vss vss  sky130_fd_pr__nfet_01v8_lvt w=40    l=4     as=11.6   ad=11.6   ps=80.58   pd=80.58    $ lvt for a fifth of the flicker, 160 um2 and W/L 10 for offset
xmmn2 dp2 fn  vss vss  sky130_fd_pr__nfet_01v8_lvt w=40    l=4     as=11.6   ad=11.6   ps=80.58   pd=80.58    $ matched to xmmn1

* wire loads (estimates)
cdn1  dn1 vss 20f
cdn2  dn2 vss 20f
cdp1  dp1 vss 20f
cdp2  dp2 vss 20f

.ends summing
