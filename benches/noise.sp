drago-rail follower input noise spectrum from 10 Hz to 10 MHz
* ----------------------------------------------------------------------------
* noise.sp  Follower noise referred to the input source
* ----------------------------------------------------------------------------
.include ../cells/drago_rail.spice

* Sparse 1.3 is named, because KLU breaks .noise
.option sparse

* Supply and load
* The ramps serve the transient that seeds the operating point alone.
vsup  vdd  0    dc {vdd}   pwl(0 0 10u {vdd})
vgnd  vss  0    0
vmid  mid  0    dc {vdd/2} pwl(0 0 10u {vdd/2})
cload out  mid  10p
rload out  mid  10k

* Input at mid-supply, with the ac value that .noise needs
vin   src  0    dc {vdd/2} ac 1 pwl(0 0 10u {vdd/2})
rinp  src  inp  1k
vfb   out  inn  0

xdut  inp inn out vdd vss drago_rail

* Operating point hints
.include hints.inc

.control
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 10u 0

* op from a ramped supply, then the noise run from that op
tran 50n 30u uic
.include hints_take.inc
reset
op
.include hints_take.inc
let hint = @m.xdut.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
set iref_op = $&hint
reset

* spectrum with each device's share at every point
* 10 per decade from 10 Hz puts 1 kHz and 10 kHz exactly on points. A swept
* .noise leaves its integrated plot current, so the spectrum is picked first.
noise v(out) vin dec 10 10 10meg 1
setplot noise1
let iref = 0*real(frequency) + $iref_op
wrdata noise.txt all
.endc
.end
