* ----------------------------------------------------------------------------
* drago_rail_g2.spice  Gain-of-two buffer, out = 2 inp - ref
* ----------------------------------------------------------------------------

.subckt drago_rail_g2 inp out ref vdd vss en
xbuf  inp inn out vdd vss en                             drago_rail
xdiv  out inn ref vss                                    divider
.ends drago_rail_g2
