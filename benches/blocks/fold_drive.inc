* ----------------------------------------------------------------------------
* fold_drive.inc  Input-stage currents into the fold nodes, with servo
* ----------------------------------------------------------------------------
* Stands in for the input stage at mid common mode, where the 12 uA tail is
* split evenly: each n pair drain draws 3 uA and each p pair drain delivers
* 3 uA. A slow differential current set by a bench servo holds out at
* mid-supply.

indn1 dn1 vss 3u
indn2 dn2 vss 3u
ipdp1 vdd dp1 3u
ipdp2 vdd dp2 3u

* p share copy into the summing block's diode, an eighth of the p pair's 6 uA
iips  vdd ips 0.75u

eserv err  0 mid out 1
rserv err  hold 1meg
cserv hold 0 1k
gserv dn1  dn2 hold 0 10u
