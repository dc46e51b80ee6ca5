* ----------------------------------------------------------------------------
* bias_ref.spice  Beta-multiplier current reference with start-up
* ----------------------------------------------------------------------------
* Benches probe xmr2 (reference current) and xmsu (start-up device)
* by name, so renaming either breaks them. en low holds the loop at zero
* current and pulls every consumer's bias diode to vdd.

.subckt bias_ref vdd vss ibt ibs iab en

* ---- beta multiplier ---------------------------------------------------------
xmr1  vgn vgn vss vss sky130_fd_pr__nfet_01v8   w=40   l=4  nf=4  as=8.7    ad=5.8    ps=61.74 pd=41.16  $ diode, W/L 10, weak inversion, 2.18 uA at tt
xmr2  vgp vgn nr  vss sky130_fd_pr__nfet_01v8   w=160  l=4  nf=16 as=26.1   ad=23.2   ps=185.2 pd=164.6  $ K = 4 of xmr1 in one device, 2.13 uA at tt
xrr   nr  vss vss     sky130_fd_pr__res_high_po w=1.41 l=103.4                                            $ 24 kohm at a kit width, sets the 2.13 uA in xmr2 at tt
xmp1  vgn vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20   l=4  nf=2  as=5.8    ad=2.9    ps=41.16 pd=20.58  $ lvt with xmp2, so the loop runs from 0.7 V; copies 2.7% high at tt at its larger Vsd
xmp2  vgp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20   l=4  nf=2  as=5.8    ad=2.9    ps=41.16 pd=20.58  $ diode, Vsg 0.58 V at tt and 0.69 V at ss_cold, leaves xmr2 0.88 V at ss_cold

* ---- output sinks ------------------------------------------------------------
xmot  ibt vgn vss vss sky130_fd_pr__nfet_01v8   w=52   l=4  nf=4  as=11.31  ad=7.54   ps=79.74 pd=53.16  $ 1.3 x xmr1, 2.99 uA at tt sets the 12.1 uA tail
xmos  ibs vgn vss vss sky130_fd_pr__nfet_01v8   w=40   l=4  nf=4  as=8.7    ad=5.8    ps=61.74 pd=41.16  $ copy of xmr1, long L for bias accuracy, 2.19 uA at tt
xmoa  iab vgn vss vss sky130_fd_pr__nfet_01v8   w=40   l=4  nf=4  as=8.7    ad=5.8    ps=61.74 pd=41.16  $ copy of xmr1, long L for bias accuracy, 2.29 uA at tt

* ---- start-up ----------------------------------------------------------------
xmsp1 st  enb sp1 vdd sky130_fd_pr__pfet_01v8   w=0.42 l=20       as=0.1218 ad=0.1218 ps=1.42  pd=1.42   $ four in series hold the pull-up at 0.135 uA at tt
xmsp2 sp1 enb sp2 vdd sky130_fd_pr__pfet_01v8   w=0.42 l=20       as=0.1218 ad=0.1218 ps=1.42  pd=1.42   $ four in series hold the pull-up at 0.135 uA at tt
xmsp3 sp2 enb sp3 vdd sky130_fd_pr__pfet_01v8   w=0.42 l=20       as=0.1218 ad=0.1218 ps=1.42  pd=1.42   $ four in series hold the pull-up at 0.135 uA at tt
xmsp4 sp3 enb vdd vdd sky130_fd_pr__pfet_01v8   w=0.42 l=20       as=0.1218 ad=0.1218 ps=1.42  pd=1.42   $ four in series hold the pull-up at 0.135 uA at tt
xmsn  st  vgn vss vss sky130_fd_pr__nfet_01v8   w=20   l=4  nf=2  as=5.8    ad=2.9    ps=41.16 pd=20.58  $ half of xmr1, holds st at 4.7 mV against the pull-up at tt
xmsu  vgp st  vgn vss sky130_fd_pr__nfet_01v8   w=1    l=1        as=0.29   ad=0.29   ps=2.58  pd=2.58   $ source on vgn holds Vgs near -0.5 V once the loop runs

* ---- power-down --------------------------------------------------------------
xmei  enb en  vdd vdd sky130_fd_pr__pfet_01v8   w=1    l=0.15     as=0.29   ad=0.29   ps=2.58  pd=2.58   $ en inverter
xmein enb en  vss vss sky130_fd_pr__nfet_01v8   w=0.42 l=0.15     as=0.1218 ad=0.1218 ps=1.42  pd=1.42   $ en inverter
xmhp  vgp en  vdd vdd sky130_fd_pr__pfet_01v8   w=0.42 l=0.15     as=0.1218 ad=0.1218 ps=1.42  pd=1.42   $ holds the loop in its zero-current state
xmhn  vgn enb vss vss sky130_fd_pr__nfet_01v8   w=0.42 l=0.15     as=0.1218 ad=0.1218 ps=1.42  pd=1.42   $ holds the loop and every sink off
xmhs  st  enb vss vss sky130_fd_pr__nfet_01v8   w=0.42 l=0.15     as=0.1218 ad=0.1218 ps=1.42  pd=1.42   $ keeps xmsu off against vgp at vdd
xmht  ibt en  vdd vdd sky130_fd_pr__pfet_01v8   w=0.42 l=0.15     as=0.1218 ad=0.1218 ps=1.42  pd=1.42   $ consumer diodes to vdd, no floating gate
xmhb  ibs en  vdd vdd sky130_fd_pr__pfet_01v8   w=0.42 l=0.15     as=0.1218 ad=0.1218 ps=1.42  pd=1.42   $ consumer diodes to vdd, no floating gate
xmha  iab en  vdd vdd sky130_fd_pr__pfet_01v8   w=0.42 l=0.15     as=0.1218 ad=0.1218 ps=1.42  pd=1.42   $ consumer diodes to vdd, no floating gate

.ends bias_ref
