* ----------------------------------------------------------------------------
* divider.spice  Gain-of-two feedback divider, two matched poly strings
* ----------------------------------------------------------------------------
* top to tap is string A, tap to bottom string B, four units each.
* Units are res_high_po at the kit width 2.85 um, one instance each, so
* every unit draws its own mismatch.

.subckt divider top tap bottom vss

* string A, out to inn
xra1  top  a1   vss  sky130_fd_pr__res_high_po w=2.85 l=42.5  $ 4.98 kohm unit, 19.9 kohm a string: out's load is 8 kohm with the 10 kohm one
xra2  a1   a2   vss  sky130_fd_pr__res_high_po w=2.85 l=42.5  $ 121 um2 a unit: gain error at most 0.19% over the divider sign-off's 30 samples a corner
xra3  a2   a3   vss  sky130_fd_pr__res_high_po w=2.85 l=42.5
xra4  a3   tap  vss  sky130_fd_pr__res_high_po w=2.85 l=42.5

* string B, inn to ref
xrb1  tap  b1   vss  sky130_fd_pr__res_high_po w=2.85 l=42.5  $ 9.97 kohm at the tap: 12.7 nV/rtHz at inn at tt, tap pole near 30 MHz with the pairs' 0.5 pF
xrb2  b1   b2   vss  sky130_fd_pr__res_high_po w=2.85 l=42.5
xrb3  b2   b3   vss  sky130_fd_pr__res_high_po w=2.85 l=42.5
xrb4  b3   bottom vss sky130_fd_pr__res_high_po w=2.85 l=42.5

* row-end dummies, both ends on vss
xrd1  vss  vss  vss  sky130_fd_pr__res_high_po w=2.85 l=42.5
xrd2  vss  vss  vss  sky130_fd_pr__res_high_po w=2.85 l=42.5
.ends divider
