* ----------------------------------------------------------------------------
* input_stage.spice  Complementary lvt pairs with tail-current steering
* ----------------------------------------------------------------------------

.subckt input_stage vdd vss inp inn ibt dp1 dp2 dn1 dn2

* tail bias from ibt
xmb1  ibt ibt vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=2   as=1.16  ad=1.16  ps=8.58   pd=8.58   $ diode for ibt, lvt keeps the sink above 0.3 V at ss_cold
xmb2  tp  ibt vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=16  l=2   as=4.64  ad=4.64  ps=32.58  pd=32.58  $ tail Mb2, 4 x ibt = 8 uA
xmb3  vsw ibt vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=2   as=1.16  ad=1.16  ps=8.58   pd=8.58   $ copy of ibt into the vsw stack

* switch level
xmvs  vsw vsw vss vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2  as=0.122 ad=0.122 ps=1.42   pd=1.42   $ strong inversion, puts vsw near Vgs,n + 0.25 V

* p pair, n-well at vdd
xm1p  dp1 inp tp  vdd  sky130_fd_pr__pfet_01v8_lvt w=330 l=0.5 as=95.7  ad=95.7  ps=660.58 pd=660.58 $ 165 um2 for offset, gm/Id near 22 at 4 uA
xm2p  dp2 inn tp  vdd  sky130_fd_pr__pfet_01v8_lvt w=330 l=0.5 as=95.7  ad=95.7  ps=660.58 pd=660.58 $ matched to xm1p

* steering switch Msw and 1:1 mirror Mb4, Mb5
xmsw  tsw vsw tp  vdd  sky130_fd_pr__pfet_01v8_lvt w=660 l=0.5 as=191.4 ad=191.4 ps=1320.58 pd=1320.58 $ twice a pair device, so the split is even at CM = vsw
xmb4  tsw tsw vss vss  sky130_fd_pr__nfet_01v8     w=8   l=2   as=2.32  ad=2.32  ps=16.58  pd=16.58  $ Mb4, diode of the steering mirror
xmb5  tn  tsw vss vss  sky130_fd_pr__nfet_01v8     w=8   l=2   as=2.32  ad=2.32  ps=16.58  pd=16.58  $ Mb5, n pair tail, 1:1 with Mb4

* n pair, bulk at vss
xm1n  dn1 inp tn  vss  sky130_fd_pr__nfet_01v8_lvt w=28  l=1.5 as=8.12  ad=8.12  ps=56.58  pd=56.58  $ 42 um2 for offset, gm/Id matched to the p pair
xm2n  dn2 inn tn  vss  sky130_fd_pr__nfet_01v8_lvt w=28  l=1.5 as=8.12  ad=8.12  ps=56.58  pd=56.58  $ matched to xm1n

* wire loads (estimates)
ctp   tp  vss 10f
ctn   tn  vss 10f
ctsw  tsw vss 10f

.ends input_stage
