* ideal stand-in for bias, for the loop probe tests
.subckt bias ib1 ib2 ib3 ifs vmid vdd vss
i1 ib1 vss 2u
i2 ib2 vss 2u
i3 ib3 vss 2u
i4 ifs vss 8u
rmid vmid vss 1meg
.ends
