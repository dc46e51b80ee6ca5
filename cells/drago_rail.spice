* ----------------------------------------------------------------------------
* drago_rail.spice  Wiring of the rail-to-rail buffer blocks
* ----------------------------------------------------------------------------
* Bias crosses blocks as currents into a diode of each consumer. The buffer
* is inn tied to out at the level above.

.subckt drago_rail inp inn out vdd vss en
xbias vdd vss ibt ibs iab en                             bias_ref
xin   vdd vss inp inn ibt dp1 dp2 dn1 dn2 ips            input_stage
xsum  vdd vss dn1 dn2 dp1 dp2 ibs ips fp fn gp gn        summing
xab   vdd vss fp fn gp gn out iab en                     class_ab
.ends drago_rail
