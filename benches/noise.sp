drago-rail follower input noise at 10 kHz
* ----------------------------------------------------------------------------
* noise.sp  Follower noise referred to the input source
* ----------------------------------------------------------------------------
.include ../cells/drago_rail.spice

* Sparse 1.3 is named, because KLU breaks .noise
.option sparse

* Supply and load
vsup  vdd  0    {vdd}
vgnd  vss  0    0
vmid  mid  0    {vdd/2}
cload out  mid  10p
rload out  mid  10k

* Input at mid-supply, with the ac value that .noise needs
vin   src  0    {vdd/2} ac 1
rinp  src  inp  1k
vfb   out  inn  0

xdut  inp inn out vdd vss drago_rail

.control
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 10u 0
* one point, with each device's share kept for the listing
noise v(out) vin dec 1 10k 10k 1
wrdata noise.txt all
.endc
.end
