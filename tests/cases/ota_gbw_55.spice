* two-pole stand-in for ota: an integrator of 8 MHz gbw, a buffered pole at 9.359 MHz for 55 degrees in
* unity feedback, and an ideal output, for the gbw reading of the loop bench
.subckt ota inp inm out ibias vdd vddo vss
rbias ibias vdd 1meg
g1 vss a inp inm 100u
ra a vss 1g
ca a vss 1.98944p
e1 b vss a vss 1
rp b c 1k
cp c vss 17.006p
e2 out vss c vss 1
.ends
