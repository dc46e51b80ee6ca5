* ----------------------------------------------------------------------------
* bias_ref.spice  Beta-multiplier current reference with start-up
* ----------------------------------------------------------------------------
* Benches probe xmr2 (reference current) and xmsu (start-up device)
* by name, so renaming either breaks them.

.subckt bias_ref vdd vss ibt ibs iab

* ---- beta multiplier ---------------------------------------------------------
xmr1  vgn vgn vss vss sky130_fd_pr__nfet_01v8   w=40   l=4  nf=4  as=8.7    ad=5.8    ps=61.74 pd=41.16  $ diode, W/L 10 puts 2 uA near gm/Id 22, weak inversion
xmr2  vgp vgn nr  vss sky130_fd_pr__nfet_01v8   w=160  l=4  nf=16 as=26.1   ad=23.2   ps=185.2 pd=164.6  $ K = 4 of xmr1 in one device, gm/Id near 24
xrr   nr  vss vss     sky130_fd_pr__res_high_po w=1.41 l=103.4                                            $ 24 kohm at a kit width, n UT ln(4) / R = 2 uA at tt
xmp1  vgn vgp vdd vdd sky130_fd_pr__pfet_01v8   w=20   l=4  nf=2  as=5.8    ad=2.9    ps=41.16 pd=20.58  $ L 4 keeps the 1:1 copy within 0.3% at unequal Vsd
xmp2  vgp vgp vdd vdd sky130_fd_pr__pfet_01v8   w=20   l=4  nf=2  as=5.8    ad=2.9    ps=41.16 pd=20.58  $ diode, Vsg near 1.1 V leaves xmr2 0.4 V at ss_cold

* ---- output sinks ------------------------------------------------------------
xmot  ibt vgn vss vss sky130_fd_pr__nfet_01v8   w=60   l=4  nf=6  as=11.6   ad=8.7    ps=82.32 pd=61.74  $ 1.5 x xmr1, 3 uA sets the 12 uA tail
xmos  ibs vgn vss vss sky130_fd_pr__nfet_01v8   w=40   l=4  nf=4  as=8.7    ad=5.8    ps=61.74 pd=41.16  $ copy of xmr1, long L for bias accuracy, vdsat near 0.05 V
xmoa  iab vgn vss vss sky130_fd_pr__nfet_01v8   w=40   l=4  nf=4  as=8.7    ad=5.8    ps=61.74 pd=41.16  $ copy of xmr1, long L for bias accuracy, vdsat near 0.05 V

* ---- start-up ----------------------------------------------------------------
xmsp1 st  vss sp1 vdd sky130_fd_pr__pfet_01v8   w=0.42 l=20       as=0.1218 ad=0.1218 ps=1.42  pd=1.42   $ four in series hold the pull-up near 0.14 uA at tt
xmsp2 sp1 vss sp2 vdd sky130_fd_pr__pfet_01v8   w=0.42 l=20       as=0.1218 ad=0.1218 ps=1.42  pd=1.42   $ four in series hold the pull-up near 0.14 uA at tt
xmsp3 sp2 vss sp3 vdd sky130_fd_pr__pfet_01v8   w=0.42 l=20       as=0.1218 ad=0.1218 ps=1.42  pd=1.42   $ four in series hold the pull-up near 0.14 uA at tt
xmsp4 sp3 vss vdd vdd sky130_fd_pr__pfet_01v8   w=0.42 l=20       as=0.1218 ad=0.1218 ps=1.42  pd=1.42   $ four in series hold the pull-up near 0.14 uA at tt
xmsn  st  vgn vss vss sky130_fd_pr__nfet_01v8   w=20   l=4  nf=2  as=5.8    ad=2.9    ps=41.16 pd=20.58  $ half of xmr1, outruns the pull-up sixfold, st below 10 mV
xmsu  vgp st  vgn vss sky130_fd_pr__nfet_01v8   w=1    l=1        as=0.29   ad=0.29   ps=2.58  pd=2.58   $ source on vgn holds Vgs near -0.5 V once the loop runs

.ends bias_ref
