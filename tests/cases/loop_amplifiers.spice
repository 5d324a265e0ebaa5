* ctdsm loop with single-pole amplifiers, each a transconductance into 1 pF and a buffer, and an nrz dac driven from recorded decisions
vvcm vcm 0 {vcm}
bin in 0 v = {vcm} + {amplitude} * sin({omega} * time + {phase})
{loop}
* the dac level steps at each pulse edge, n + alpha periods
vbit bit 0 pwl({levels})
* dac1 sinks from vg1, dac2 sources into vg2
gdac1 vg1 vcm bit 0 {first}
gdac2 vcm vg2 bit 0 {second}
.control
save v(v2) v(vcm)
tran {step} {stop} 0 {step} uic
let difference = v(v2) - v(vcm)
wrdata v2.txt difference
.endc
.end
