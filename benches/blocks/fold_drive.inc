* ----------------------------------------------------------------------------
* fold_drive.inc  Input-stage currents into the fold nodes, with servo
* ----------------------------------------------------------------------------
* Stands in for the input stage at mid common mode: each n pair drain draws
* 2 uA and each p pair drain delivers 2 uA. A slow differential current set
* by a bench servo holds out at mid-supply.

indn1 dn1 vss 2u
indn2 dn2 vss 2u
ipdp1 vdd dp1 2u
ipdp2 vdd dp2 2u
eserv err  0 mid out 1
rserv err  hold 1meg
cserv hold 0 1k
gserv dn1  dn2 hold 0 10u
