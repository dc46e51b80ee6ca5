drago-rail model follower distortion, 1.4 Vpp at 1 kHz
* ----------------------------------------------------------------------------
* thd.sp  The Verilog-A model as a follower, for an FFT
* ----------------------------------------------------------------------------
* Two periods settle, then eight are kept. The tight tolerances hold the
* simulator's own error well below the harmonics of interest. abstol stays
* at 1 pA, 60 dB under a harmonic at -100 dBc, since at 1 fA the current in
* vss, where every branch of the model returns, does not converge.
.include model.inc
.options reltol=1e-7 abstol=1e-12 vntol=1e-10

* Supply and load
vsup  vdd  0    {vdd}
vgnd  vss  0    0
vmid  mid  0    {vdd/2}
cload out  mid  10p
rload out  mid  10k

* 1.4 Vpp about mid-supply, through the source resistance
vin   src  0    dc {vdd/2} sin({vdd/2} 0.7 1k)
rinp  src  inp  1k
vfb   out  inn  0

ndut  inp inn out vdd vss drago_model

.control
set wr_singlescale
set wr_vecnames
tran 0.5u 10m 0 0.5u
linearize out
wrdata thd.txt out
.endc
.end
