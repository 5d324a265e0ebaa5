* two-pole transconductance stand-in for ota, for the loop probe test
.subckt ota inp inm out ibias vdd vddo vss
rbias ibias vdd 1meg
g1 vss a inp inm 100u
ra a vss 10meg
ca a vss 3p
g2 vss out a vss 1m
rout out vss 1k
cout out vss 20p
.ends
