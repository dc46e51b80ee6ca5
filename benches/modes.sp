drago-rail mode changes of en
* ----------------------------------------------------------------------------
* modes.sp  en toggled, held low through the ramp and raised during it
* ----------------------------------------------------------------------------
.include ../cells/drago_rail.spice

* Supply shared by the four followers
vsup  vdd  0    pwl(0 0 10u {vdd})
vgnd  vss  0    0
vmid  mid  0    pwl(0 0 10u {vdd/2})

* Toggled low at 30 us and high at 45 us, input at 0.1 V
vena  enrtl 0    pwl(0 0 10n {vdd} 30u {vdd} 30.01u 0 45u 0 45.01u {vdd})
rena  enrtl entl  1k
vina  srca 0    pwl(0 0 10u 0.1)
rina  srca inpa 1k
xtgl  inpa outa outa vdd vss entl drago_rail
clda  outa mid  10p
rlda  outa mid  10k

* Toggled low at 30 us and high at 45 us, input at VDD - 0.1 V
venb  enrth 0    pwl(0 0 10n {vdd} 30u {vdd} 30.01u 0 45u 0 45.01u {vdd})
renb  enrth enth  1k
vinb  srcb 0    pwl(0 0 10u {vdd-0.1})
rinb  srcb inpb 1k
xtgh  inpb outb outb vdd vss enth drago_rail
cldb  outb mid  10p
rldb  outb mid  10k

* Held low through the ramp, raised at 45 us, input at mid-supply
venc  enrlt 0    pwl(0 0 45u 0 45.01u {vdd})
renc  enrlt enlt  1k
vinc  srcc 0    pwl(0 0 10u {vdd/2})
rinc  srcc inpc 1k
xlat  inpc outc outc vdd vss enlt drago_rail
cldc  outc mid  10p
rldc  outc mid  10k

* Raised at 5 us, half-way up the ramp, input at mid-supply
vend  enrrp 0    pwl(0 0 5u 0 5.01u {vdd/2} 10u {vdd})
rend  enrrp enrp  1k
vind  srcd 0    pwl(0 0 10u {vdd/2})
rind  srcd inpd 1k
xmid  inpd outd outd vdd vss enrp drago_rail
cldd  outd mid  10p
rldd  outd mid  10k

.save v(vdd) v(entl) v(enth) v(enlt) v(enrp) v(srca) v(outa) v(srcb) v(outb) v(srcc) v(outc) v(srcd) v(outd)
+ @m.xtgl.xbias.xmr2.msky130_fd_pr__nfet_01v8[id] @m.xtgh.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
+ @m.xlat.xbias.xmr2.msky130_fd_pr__nfet_01v8[id] @m.xmid.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 10u 0
tran 10n 80u 0 20n
let en_toggle_low   = v(entl)
let in_toggle_low   = v(srca)
let out_toggle_low  = v(outa)
let iref_toggle_low = @m.xtgl.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
let en_toggle_high   = v(enth)
let in_toggle_high   = v(srcb)
let out_toggle_high  = v(outb)
let iref_toggle_high = @m.xtgh.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
let en_late   = v(enlt)
let in_late   = v(srcc)
let out_late  = v(outc)
let iref_late = @m.xlat.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
let en_ramp   = v(enrp)
let in_ramp   = v(srcd)
let out_ramp  = v(outd)
let iref_ramp = @m.xmid.xbias.xmr2.msky130_fd_pr__nfet_01v8[id]
let supply = v(vdd)
wrdata modes.txt supply en_toggle_low in_toggle_low out_toggle_low iref_toggle_low en_toggle_high in_toggle_high out_toggle_high iref_toggle_high en_late in_late out_late iref_late en_ramp in_ramp out_ramp iref_ramp
.endc
.end
