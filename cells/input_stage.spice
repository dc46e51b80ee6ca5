* ----------------------------------------------------------------------------
* input_stage.spice  Complementary lvt pairs with tail-current steering
* ----------------------------------------------------------------------------
* Finger splits and junction areas are those of layout/input_stage.tcl. The
* wire loads come from its extraction.

.subckt input_stage vdd vss inp inn ibt dp1 dp2 dn1 dn2

* tail bias from ibt
xmb1  ibt ibt vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=2   nf=4  as=0.58  ad=0.58  ps=5.16  pd=5.16  $ diode for ibt, lvt keeps the sink above 0.3 V at ss_cold; 4 fingers of 1 um
xmb2  tp  ibt vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=16  l=2   nf=16 as=2.32  ad=2.32  ps=20.64 pd=20.64 $ tail Mb2, 4 x ibt, 13.6 uA from 3.43 uA at tt; 16 fingers of 1 um
xmb3  vsw ibt vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=2   nf=4  as=0.58  ad=0.58  ps=5.16  pd=5.16  $ copy of ibt into the vsw stack; 4 fingers of 1 um

* switch level
xmvs  vsw vsw vss vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2  nf=1  as=0.122 ad=0.122 ps=1.42  pd=1.42  $ strong inversion, puts vsw near Vgs,n + 0.25 V; one finger

* p pair, n-well at vdd
xm1p  dp1 inp tp  vdd  sky130_fd_pr__pfet_01v8_lvt w=330 l=0.5 nf=24 as=47.85 ad=47.85 ps=337   pd=337   $ 165 um2 for offset, weak to moderate inversion at 6 uA; 24 fingers of 13.75 um
xm2p  dp2 inn tp  vdd  sky130_fd_pr__pfet_01v8_lvt w=330 l=0.5 nf=24 as=47.85 ad=47.85 ps=337   pd=337   $ matched to xm1p

* steering switch Msw and 1:1 mirror Mb4, Mb5
xmsw  tsw vsw tp  vdd  sky130_fd_pr__pfet_01v8_lvt w=660 l=0.5 nf=48 as=95.7  ad=95.7  ps=673.9 pd=673.9 $ twice a pair device, so the split is even at CM = vsw; 48 fingers of 13.75 um
xmb4  tsw tsw vss vss  sky130_fd_pr__nfet_01v8     w=8   l=2   nf=4  as=1.16  ad=1.16  ps=9.16  pd=9.16  $ Mb4, diode of the steering mirror; 4 fingers of 2 um
xmb5  tn  tsw vss vss  sky130_fd_pr__nfet_01v8     w=8   l=2   nf=4  as=1.16  ad=1.16  ps=9.16  pd=9.16  $ Mb5, n pair tail, 1:1 with Mb4

* n pair, bulk at vss
xm1n  dn1 inp tn  vss  sky130_fd_pr__nfet_01v8_lvt w=28  l=1.5 nf=8  as=4.06  ad=4.06  ps=30.32 pd=30.32 $ 42 um2 for offset, gm/Id matched to the p pair; 8 fingers of 3.5 um
xm2n  dn2 inn tn  vss  sky130_fd_pr__nfet_01v8_lvt w=28  l=1.5 nf=8  as=4.06  ad=4.06  ps=30.32 pd=30.32 $ matched to xm1n

.ends input_stage
