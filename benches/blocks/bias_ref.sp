* bias_ref block bench: supply ramp, pfet diode loads
* ----------------------------------------------------------------------------
* bias_ref.sp  Reference alone from a supply ramp
* ----------------------------------------------------------------------------

* ---- supply ramp --------------------------------------------------------------
vsup  vdd 0 pwl(0 0 10u {vdd})
vgnd  vss 0 0

* Enable, high through 1 kohm from t = 0
ven   enr  0    dc {vdd} pwl(0 0 10n {vdd})
ren   enr  en   1k

xdut  vdd vss ibt ibs iab en bias_ref

* ---- consumer diodes ----------------------------------------------------------
* A pfet_01v8 needs about 1 V of Vsg at 2 uA even at W/L 20, so these diodes
* leave each sink less drain voltage than the real consumers will.
xlt   ibt ibt vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58
xls   ibs ibs vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58
xla   iab iab vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58

.save i(vsup) @m.xdut.xmr2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmsu.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmot.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmos.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmoa.msky130_fd_pr__nfet_01v8[id]

.control
tran 10n 40u 0 50n
let iref    = @m.xdut.xmr2.msky130_fd_pr__nfet_01v8[id]
let istart  = @m.xdut.xmsu.msky130_fd_pr__nfet_01v8[id]
let ibt     = @m.xdut.xmot.msky130_fd_pr__nfet_01v8[id]
let ibs     = @m.xdut.xmos.msky130_fd_pr__nfet_01v8[id]
let iab     = @m.xdut.xmoa.msky130_fd_pr__nfet_01v8[id]
let idd     = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata bias_block.txt iref istart ibt ibs iab idd
.endc

.end
