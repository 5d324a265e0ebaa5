* loop: loop gain of the ota by a tian probe in its three uses
.include $ROOT/build/netlist/design.spice
* net capacitances held until ctdsm is extracted
.param cload1=1p cvg2=0.3p cload2=0.2p cvcm=2p
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vcm vcm 0 {vdd/2}

* each ota takes its bias current from the bias cell through a meter, and the cell's full-scale sink
* feeds a pmos diode as the dac will
xbias nb1 nb2 nb3 ifs vmid vdd 0 bias
vmb1 ibias1 nb1 dc 0
vmb2 ibias2 nb2 dc 0
vmb3 ibias3 nb3 dc 0
xlf ifs ifs vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=41.68 l=3 nf=8

* first integrator, loop broken at the output
xint1 vcm vg1 out1 ibias1 vdd vddo 0 ota
vprobe1 out1 fb1 dc 0 ac 1
iprobe1 0 out1 dc 0 ac 0
rin1 vcm vg1 {r1_ohm}
cint1 fb1 vg1 {c1_f}
lint1 fb1 vg1 1e9
cload1 out1 0 {cload1}
rload1 out1 vcm {r2_ohm}

* second integrator with rz in series with c2, loaded by the resonator divider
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
xbuf vcm fb3 out3 ibias3 vdd vddo 0 ota
vprobe3 out3 fb3 dc 0 ac 1
iprobe3 0 out3 dc 0 ac 0
cload3 out3 0 {cvcm}
rload3 out3 vcm {divider_ohm}

* kit copies of r1 and of a unit of c1 at this corner, whose product over nominal scales the gbw
.csparam r1_nominal={r1_ohm}
.csparam c1_unit_nominal={c1_unit_f}
.csparam gbw_design={gbw_design_hz}
vrc rtop 0 dc 1
xrcopy rtop rsense 0 sky130_fd_pr__res_xhigh_po w={r1_w_um} l={r1_l_um}
vrsense rsense 0 dc 0
vcc ctop 0 dc 0 ac 1
xccopy ctop csense sky130_fd_pr__cap_mim_m3_1 w={c1_unit_um} l={c1_unit_um}
vcsense csense 0 dc 0

* the ac analyses keep their operating points, from which the copy of r1 is read; the direct newton
* iteration from zero can overflow the body model of res_xhigh_po, so gmin stepping starts at once
.options keepopinfo noopiter

.control
* voltage injection, then current injection
ac dec 40 1k 1g
let v1 = v(out1)
let i1 = i(vprobe1)
let v2 = v(out2)
let i2 = i(vprobe2)
let v3 = v(out3)
let i3 = i(vprobe3)
alter vcc acmag=0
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

* the first integrator's gbw, f |t1| a fifth of the way to the crossover, on its -20 dB a decade part
let fifth = ugf_hz / 5
let mag1 = mag(t1)
meas ac mag_fifth find mag1 at=$&fifth
let gbw_hz = fifth * mag_fifth
let c1_copy = mag(ac1.vcsense#branch) / (2 * pi * frequency)
meas ac c1_copy_f find c1_copy at=1meg
let r1_copy_ohm = 1 / op1.vrsense#branch
let rc = r1_copy_ohm / r1_nominal * c1_copy_f / c1_unit_nominal
let gbw_rc_ratio = gbw_hz * rc / gbw_design
echo "gbw_hz = $&gbw_hz"
echo "r1_copy_ohm = $&r1_copy_ohm"
echo "rc = $&rc"
echo "gbw_rc_ratio = $&gbw_rc_ratio"
let ibias1_ua = 1e6 * op1.vmb1#branch
let ibias2_ua = 1e6 * op1.vmb2#branch
let ibias3_ua = 1e6 * op1.vmb3#branch
echo "ibias1_ua = $&ibias1_ua"
echo "ibias2_ua = $&ibias2_ua"
echo "ibias3_ua = $&ibias3_ua"
.endc
.end
