* divider block bench: gain of two set by the divider alone
* ----------------------------------------------------------------------------
* divider.sp  Gain error of the feedback divider, DC
* ----------------------------------------------------------------------------
* top and bottom sit at the ends of the output swing, 0.1 V inside the rails,
* and the tap is left unloaded, as the gate of inn leaves it.

vgnd  vss     0  0
vtop  top     0  {vdd - 0.1}
vbot  bottom  0  0.1

xdut  top tap bottom vss divider

.control
op
let gain   = (v(top) - v(bottom)) / (v(tap) - v(bottom))
let error  = 100 * abs(gain / 2 - 1)
let signed = 100 * (gain / 2 - 1)
echo "gain_error_pct = $&error"
echo "gain_error_signed_pct = $&signed"
.endc

.end
