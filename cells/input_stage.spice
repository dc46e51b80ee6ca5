* ----------------------------------------------------------------------------
* input_stage.spice  Complementary lvt pairs with tail-current steering
* ----------------------------------------------------------------------------
* Finger splits and junction areas are those of layout/input_stage.tcl. The
* wire loads come from its extraction.

.subckt input_stage vdd vss inp inn ibt dp1 dp2 dn1 dn2 ips

* tail bias from ibt
xmb1  ibt ibt vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=2   nf=4  as=0.58  ad=0.58  ps=5.16  pd=5.16  $ diode for ibt, lvt keeps the sink above 0.3 V at ss_cold; 4 fingers of 1 um
xmb2  tp  ibt vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=16  l=2   nf=16 as=2.32  ad=2.32  ps=20.64 pd=20.64  $ tail Mb2, 4 x ibt, 12.1 uA from 2.99 uA at tt, input at mid-supply (12.4 uA at CM 0 V); 16 fingers of 1 um
xmb3  vsw ibt vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=4   l=2   nf=4  as=0.58  ad=0.58  ps=5.16  pd=5.16  $ copy of ibt into the vsw stack; 4 fingers of 1 um

* switch level
xmvs  vsw vsw vss vss  sky130_fd_pr__nfet_01v8_lvt w=42  l=3   nf=6  as=6.09  ad=6.09  ps=43.74 pd=43.74  $ the n pair's device at half its current density (3.11 against 6.16 uA a pair device at tt), vsw 0.43 V at tt and 0.46 V at ss_cold, so the n pair carries 90% of the tail from 0.56 V (0.58 V at ss_cold); 6 fingers of 7 um

* p pair, n-well at vdd
xm1p  dp1 inp tp  vdd  sky130_fd_pr__pfet_01v8_lvt w=330 l=0.5 nf=24 as=47.85 ad=47.85 ps=337   pd=337  $ 165 um2 for offset, weak to moderate inversion at 6.2 uA; 24 fingers of 13.75 um
xm2p  dp2 inn tp  vdd  sky130_fd_pr__pfet_01v8_lvt w=330 l=0.5 nf=24 as=47.85 ad=47.85 ps=337   pd=337   $ matched to xm1p

* steering switch Msw and 1:1 mirror Mb4, Mb5
xmsw  tsw vsw tp  vdd  sky130_fd_pr__pfet_01v8_lvt w=660 l=0.5 nf=48 as=95.7  ad=95.7  ps=673.9 pd=673.9 $ twice a pair device, so the split is even near CM = vsw; 48 fingers of 13.75 um
xmb4  tsw tsw vss vss  sky130_fd_pr__nfet_01v8     w=64  l=4   nf=8  as=9.28  ad=9.28  ps=66.32 pd=66.32 $ Mb4, weak inversion at L 4, so Mb5 still copies 0.95 of it at 0.10 V of Vds at the transition's upper edge, ss_cold; 8 fingers of 8 um
xmb5  tn  tsw vss vss  sky130_fd_pr__nfet_01v8     w=66  l=4   nf=8  as=9.57  ad=9.57  ps=68.32 pd=68.32  $ Mb5, n pair tail, 3% over Mb4, 12.3 uA against 12.1 uA at tt, mid-supply; 8 fingers of 8.25 um

* p share copy, about an eighth of the p pair's share out through ips
xmb6  ips ibt vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=2   nf=2  as=0.29  ad=0.29  ps=2.58  pd=2.58  $ an eighth of the tail, half of ibt as a copy of xmb1; 2 fingers of 1 um
xmb7  ips tsw vss vss  sky130_fd_pr__nfet_01v8     w=10  l=4   nf=2  as=2.9   ad=2.9   ps=21.16 pd=21.16  $ 0.156 of the switch current as a copy of Mb4, 25% over an eighth, so it takes all of xmb6's current once the switch has the tail (ips at 80 mV and xmqd off at tt, mid-supply); 2 fingers of 5 um

* n pair, bulk at vss
xm1n  dn1 inp tn  vss  sky130_fd_pr__nfet_01v8_lvt w=56  l=3   nf=8  as=8.12  ad=8.12  ps=58.32 pd=58.32  $ L 3 for a Vth 27 mV under L 1.5 at the same W/L and gm/Id, Vgs 0.52 V at ss_cold, mid-supply; 168 um2 for offset; 6.16 uA at tt, mid-supply; 8 fingers of 7 um
xm2n  dn2 inn tn  vss  sky130_fd_pr__nfet_01v8_lvt w=56  l=3   nf=8  as=8.12  ad=8.12  ps=58.32 pd=58.32 $ matched to xm1n

.ends input_stage
