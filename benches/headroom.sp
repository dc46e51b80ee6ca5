drago-rail headroom of the signal-path devices
* ----------------------------------------------------------------------------
* headroom.sp  Signal-path operating points at three input levels
* ----------------------------------------------------------------------------
.include ../cells/drago_rail.spice
.csparam supply = {vdd}

* Supply and load
vsup  vdd  0    dc {vdd}
vgnd  vss  0    0
vmid  mid  0    dc {vdd/2}
cload out  mid  10p
rload out  mid  10k

* Input drive
.param cm_level = 0
vcm   cm   0    {cm_level}
rinp  drive inp 1k
rinn  cm   inn  1k

* DC servo, bench only
* A gain of 100 on out - vdd/2 pulls drive so that out sits at mid-supply.
eerr  err  0    out mid 100
rsrv  err  hold 1g
csrv  hold 0    1k
eadj  drive cm  hold 0 -1

* Enable, high through 1 kohm
ven   enr  0    dc {vdd} pwl(0 0 10n {vdd})
ren   enr  en   1k

xdut  inp inn out vdd vss en drago_rail

.control
set wr_singlescale
set wr_vecnames
* A failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 10u 0

* Signal-path devices, one a line: block, device, model
set devices = ( )
set devices = ( $devices  xin   xm1p    sky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices  xin   xm2p    sky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices  xin   xmb2    sky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices  xin   xmsw    sky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices  xin   xmb4    sky130_fd_pr__nfet_01v8 )
set devices = ( $devices  xin   xmb5    sky130_fd_pr__nfet_01v8 )
set devices = ( $devices  xin   xm1n    sky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices  xin   xm2n    sky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices  xsum  xmsp1   sky130_fd_pr__pfet_01v8 )
set devices = ( $devices  xsum  xmsp2   sky130_fd_pr__pfet_01v8 )
set devices = ( $devices  xsum  xmq1    sky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices  xsum  xmq2    sky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices  xsum  xmcp1   sky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices  xsum  xmcp2   sky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices  xsum  xmcn1   sky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices  xsum  xmcn2   sky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices  xsum  xmmn1   sky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices  xsum  xmmn2   sky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices  xab   xmfp    sky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices  xab   xmfn    sky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices  xab   xmabp   sky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices  xab   xmabn   sky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices  xab   xmp     sky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices  xab   xmn     sky130_fd_pr__nfet_01v8_lvt )

* Input levels
let levels = vector(3)
let levels[0] = 0
let levels[1] = supply/2
let levels[2] = supply

* Plain op at each level, one table block each
let index = 0
while index < 3
  let value = levels[index]
  set level = $&value
  alterparam cm_level = $level
  reset
  op

  setscale cm
  let iref   = @m.xdut.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
  let loop_p = @m.xdut.xab.xmpr.msky130_fd_pr__pfet_01v8_lvt[id]
  let loop_n = @m.xdut.xab.xmnr.msky130_fd_pr__nfet_01v8_lvt[id]
  let vdd_v  = supply
  set columns = ( out iref loop_p loop_n vdd_v )

  * BSIM4 gives a PMOS's id, vds and vdsat in its own frame, positive when
  * it conducts, so each is turned into the netlist's frame by the type.
  let at = 1
  while at < $#devices
    set block = $devices[$&at]
    let at = at + 1
    set device = $devices[$&at]
    let at = at + 1
    set model = $devices[$&at]
    let at = at + 1
    strstr place $model __pfet_
    let {$device}_type  = 1 - 2*($place >= 0)
    let {$device}_id    = {$device}_type*@m.xdut.{$block}.{$device}.m{$model}[id]
    let {$device}_vds   = {$device}_type*@m.xdut.{$block}.{$device}.m{$model}[vds]
    let {$device}_vdsat = {$device}_type*@m.xdut.{$block}.{$device}.m{$model}[vdsat]
    set columns = ( $columns {$device}_id {$device}_vds {$device}_vdsat {$device}_type )
  end

  wrdata headroom.txt $columns
  set appendwrite
  let index = index + 1
end
.endc
.end
