* ----------------------------------------------------------------------------
* class_ab.spice  Floating source, class-AB control and output stage
* ----------------------------------------------------------------------------

.subckt class_ab vdd vss fp fn gp gn out iab en

* stack currents from iab
xmad  iab  iab  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4   l=2   as=1.16  ad=1.16  ps=8.58   pd=8.58   $ diode for iab
xmac1 vabn iab  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0   l=2   as=1.45  ad=1.45  ps=10.58   pd=10.58  $ 2.72 uA into the NMOS stack at tt
xmac2 nb   iab  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.7   l=2   as=0.783  ad=0.783  ps=5.98   pd=5.98  $ 1.70 uA into the sink diode at tt
xmand nb   nb   vss vss sky130_fd_pr__nfet_01v8     w=1   l=4   as=0.29  ad=0.29  ps=2.58   pd=2.58  $ sink bias diode
xmas  vabp nb   vss vss sky130_fd_pr__nfet_01v8     w=1.5   l=4   as=0.435  ad=0.435  ps=3.58   pd=3.58  $ sink under the PMOS stack, 2.73 uA at tt, keeps 0.32 V at ss_cold

* NMOS stack
xmabnr vabn vabn xn  vss sky130_fd_pr__nfet_01v8_lvt w=2  l=1   as=0.58  ad=0.58  ps=4.58   pd=4.58  $ replica of xmabn, 1/1.6
xmnr   xn   xn   vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3   l=1     as=0.377  ad=0.377  ps=3.18    pd=3.18  $ replica of xmn, 1/13.1, 2.72 uA at tt

* PMOS stack, second device in a well of its own
xmpr   yp   yp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6   l=1     as=0.754  ad=0.754  ps=5.78    pd=5.78  $ replica of xmp, 1/13.1, 2.73 uA at tt
xmabpr vabp vabp yp  yp  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5     as=2.32   ad=2.32   ps=16.58   pd=16.58  $ replica of xmabp, well at its source

* floating current source
xmfp  fn   vabp fp  fp  sky130_fd_pr__pfet_01v8_lvt w=40    l=0.5     as=11.6    ad=11.6    ps=80.58   pd=80.58  $ twice xmabp, since it carries most of the floating current (13.5 uA at tt), so fp sits near gp and xmcp2 keeps 99 mV over its Vdsat at ff_hot; well at fp
xmfn  fp   vabn fn  vss sky130_fd_pr__nfet_01v8_lvt w=1   l=2   as=0.29  ad=0.29  ps=2.58   pd=2.58  $ N half of the floating source, 1.7 to 2.3 uA at tt

* class-AB control
xmabp gn   vabp gp  gp  sky130_fd_pr__pfet_01v8_lvt w=20    l=0.5     as=5.8    ad=5.8    ps=40.58   pd=40.58  $ 2.5 x replica, 7.9 uA at tt, within 1.32 of xmabn at the four corners and 1.41 over the crossings; L 0.5 as its replica; well at gp
xmabn gp   vabn gn  vss sky130_fd_pr__nfet_01v8_lvt w=3.2   l=1   as=0.928  ad=0.928  ps=6.98  pd=6.98  $ 1.6 x replica, 7.9 uA at tt

* output devices
xmp   out  gp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=34  l=1   as=9.86  ad=9.86  ps=68.58  pd=68.58  $ 29.0 uA idle at tt at every input level (28.9 to 29.5 uA), lvt for the stack at 1.62 V
xmn   out  gn   vss vss sky130_fd_pr__nfet_01v8_lvt w=17  l=1   as=4.93  ad=4.93  ps=34.58  pd=34.58  $ 29.0 uA idle at tt at every input level, takes the load to 19.2 mV of vss at tt and 1.62 V

* Miller compensation, one branch to each gate
* Each Cc is two 28 x 28 um units, inside the kit generator's 30 um limit.
xrzp  out  rzp  vss     sky130_fd_pr__res_high_po w=1.41 l=33  $ nulling resistor to gp, 7.9 kohm at tt, least phase margin 74.3 deg at ff_hot
xccp1 gp   rzp          sky130_fd_pr__cap_mim_m3_1 w=28 l=28                                        $ 1.6 pF unit, top plate at the gate
xccp2 gp   rzp          sky130_fd_pr__cap_mim_m3_1 w=28 l=28                                        $ 3.2 pF in all keeps the UGF near 3 MHz at the 12 uA tail
xrzn  out  rzn  vss     sky130_fd_pr__res_high_po w=1.41 l=33                                       $ nulling resistor to gn, 7.9 kohm at tt
xccn1 gn   rzn          sky130_fd_pr__cap_mim_m3_1 w=28 l=28                                        $ 1.6 pF unit, top plate at the gate
xccn2 gn   rzn          sky130_fd_pr__cap_mim_m3_1 w=28 l=28                                        $ 3.2 pF in all keeps the UGF near 3 MHz at the 12 uA tail

* power-down: Mp, Mn and the translinear loop off, out left open
xmei  enb  en   vdd vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29   ad=0.29   ps=2.58   pd=2.58   $ en inverter
xmein enb  en   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ en inverter
xmhgp gp   en   vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ Mp off
xmhgn gn   enb  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ Mn off
xmhvp vabp en   vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ xmabp and xmfp off, else gp feeds gn
xmhvn vabn enb  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ xmabn and xmfn off, else gp feeds gn
xmhfn fn   enb  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ summing mirror gate, open once its cascode is off

* wire loads (estimates)
cgp   gp   vss 20f
cgn   gn   vss 20f
cfp   fp   vss 10f
cfn   fn   vss 10f

.ends class_ab
