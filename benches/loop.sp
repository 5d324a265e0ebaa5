* loop: loop gain of the ota by a tian probe in its three uses
.include $ROOT/build/netlist/design.spice
* net capacitances held until ctdsm is extracted
.param cload1=1p cvg2=0.3p cload2=0.2p cvcm=2p
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vcm vcm 0 {vdd/2}

* first integrator, loop broken at the output
ib1 ibias1 0 {ibias_ota}
xint1 vcm vg1 out1 ibias1 vdd vddo 0 ota
vprobe1 out1 fb1 dc 0 ac 1
iprobe1 0 out1 dc 0 ac 0
rin1 vcm vg1 {r1_ohm}
cint1 fb1 vg1 {c1_f}
lint1 fb1 vg1 1e9
cload1 out1 0 {cload1}
rload1 out1 vcm {r2_ohm}

* second integrator with rz in series with c2, loaded by the resonator divider
ib2 ibias2 0 {ibias_ota}
xint2 vcm vg2 out2 ibias2 vdd vddo 0 ota
vprobe2 out2 fb2 dc 0 ac 1
iprobe2 0 out2 dc 0 ac 0
rin2 vcm vg2 {r2_ohm}
rzero fb2 zero2 {rz_ohm}
cint2 zero2 vg2 {c2_f}
lint2 fb2 vg2 1e9
cvg2 vg2 0 {cvg2}
cload2 out2 0 {cload2}
rload2 out2 vcm {divider_ohm}

* vcm follower
ib3 ibias3 0 {ibias_ota}
xbuf vcm fb3 out3 ibias3 vdd vddo 0 ota
vprobe3 out3 fb3 dc 0 ac 1
iprobe3 0 out3 dc 0 ac 0
cload3 out3 0 {cvcm}
rload3 out3 vcm {divider_ohm}

.control
* voltage injection, then current injection
ac dec 40 1k 1g
let v1 = v(out1)
let i1 = i(vprobe1)
let v2 = v(out2)
let i2 = i(vprobe2)
let v3 = v(out3)
let i3 = i(vprobe3)
alter vprobe1 acmag=0
alter vprobe2 acmag=0
alter vprobe3 acmag=0
alter iprobe1 acmag=1
alter iprobe2 acmag=1
alter iprobe3 acmag=1
ac dec 40 1k 1g

* return ratio of each loop
let t1 = -1/(1-1/(2*(ac1.i1*v(out1)-ac1.v1*i(vprobe1))+ac1.v1+i(vprobe1)))
let t2 = -1/(1-1/(2*(ac1.i2*v(out2)-ac1.v2*i(vprobe2))+ac1.v2+i(vprobe2)))
let t3 = -1/(1-1/(2*(ac1.i3*v(out3)-ac1.v3*i(vprobe3))+ac1.v3+i(vprobe3)))
let gain1 = db(t1)
let gain2 = db(t2)
let gain3 = db(t3)
let phase1 = 180/pi*cph(t1)
let phase2 = 180/pi*cph(t2)
let phase3 = 180/pi*cph(t3)
meas ac ugf_hz when gain1=0 cross=last
meas ac ugf_int2_hz when gain2=0 cross=last
meas ac ugf_follower_hz when gain3=0 cross=last
meas ac crossing1 find phase1 at=ugf_hz
meas ac crossing2 find phase2 at=ugf_int2_hz
meas ac crossing3 find phase3 at=ugf_follower_hz
meas ac loop_gain_db find gain1 at=31.25k
let pm_int1_deg = 180 + crossing1
let pm_int2_deg = 180 + crossing2
let pm_follower_deg = 180 + crossing3
echo "pm_int1_deg = $&pm_int1_deg"
echo "pm_int2_deg = $&pm_int2_deg"
echo "pm_follower_deg = $&pm_follower_deg"
let margins = vector(3)
let margins[0] = pm_int1_deg
let margins[1] = pm_int2_deg
let margins[2] = pm_follower_deg
let pm_deg = vecmin(margins)
echo "pm_deg = $&pm_deg"
.endc
.end
