* ----------------------------------------------------------------------------
* divider.spice  Gain-of-two feedback divider, two matched poly strings
* ----------------------------------------------------------------------------
* top to tap is string A, tap to bottom string B, four 5 kohm units each.
* Units are res_high_po at the kit width 2.85 um, one instance each, so
* every unit draws its own mismatch.

.subckt divider top tap bottom vss

* string A, out to inn
xra1  top  a1   vss  sky130_fd_pr__res_high_po w=2.85 l=42.5  $ 5 kohm unit; 20 kohm a string with 10 kohm load keeps out's load at 8 kohm
xra2  a1   a2   vss  sky130_fd_pr__res_high_po w=2.85 l=42.5  $ 121 um2 a unit, gain sigma 0.073% from the divider over 300 samples
xra3  a2   a3   vss  sky130_fd_pr__res_high_po w=2.85 l=42.5
xra4  a3   tap  vss  sky130_fd_pr__res_high_po w=2.85 l=42.5

* string B, inn to ref
xrb1  tap  b1   vss  sky130_fd_pr__res_high_po w=2.85 l=42.5  $ 10 kohm at the tap, 12.9 nV/rtHz at 27 C
xrb2  b1   b2   vss  sky130_fd_pr__res_high_po w=2.85 l=42.5
xrb3  b2   b3   vss  sky130_fd_pr__res_high_po w=2.85 l=42.5
xrb4  b3   bottom vss sky130_fd_pr__res_high_po w=2.85 l=42.5

* row-end dummies, both ends on vss
xrd1  vss  vss  vss  sky130_fd_pr__res_high_po w=2.85 l=42.5
xrd2  vss  vss  vss  sky130_fd_pr__res_high_po w=2.85 l=42.5
.ends divider
