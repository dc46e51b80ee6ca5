* input_stage block bench: pair headroom at the common-mode ends
* ----------------------------------------------------------------------------
* input_stage.sp  Pair Vds and gm at CM 0 V and VDD, open loop
* ----------------------------------------------------------------------------
* The input stage runs from a bench ibt and is loaded by the summing and
* class-AB blocks. A slow bench servo holds out at mid-supply, as in the
* openloop bench, so the fold nodes sit where the whole buffer puts them.

vsup  vdd 0 {vdd}
vgnd  vss 0 0
vmid  mid 0 {vdd/2}
ibt   ibt vss 3u
.csparam vdd={vdd}

xin   vdd vss inp inn ibt pd1 dp2 nd1 dn2 ips input_stage
.include output_path.inc

* ---- probes on the inp-side drains --------------------------------------------
* The inp-side drains reach the summing block through 0 V sources, so the
* pair currents and the drain voltages can be read at each end.
vpn1  dn1 nd1 0
vpp1  pd1 dp1 0

* ---- input and servo ------------------------------------------------------------
vcm   cm  0 0
rinn  cm  inn 1k
eserv err 0 mid out 1
rserv err hold 1meg
cserv hold 0 1k
einp  inps cm hold 0 1
rinp  inps inp 1k

.control
set noaskquit
foreach level 0 1
  let cm = $level * vdd
  alter vcm dc = $&cm
  op
  let vds_p = 1000 * (v(xin.tp) - v(pd1))
  let vds_n = 1000 * (v(nd1) - v(xin.tn))
  let ip = 1e6 * i(vpp1)
  let in = 1e6 * i(vpn1)
  if $level = 0
    echo "vds_p_cm0_mv = $&vds_p"
    echo "ip_cm0_ua = $&ip"
  else
    echo "vds_n_cmvdd_mv = $&vds_n"
    echo "in_cmvdd_ua = $&in"
  end
end
.endc

.end
