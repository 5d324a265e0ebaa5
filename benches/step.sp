* step: slew rate of the ota as a follower and in each integrator, and the first virtual ground after a dac edge
.include $ROOT/build/netlist/design.spice
* net capacitances of the loop bench, held until ctdsm is extracted
.param cload1=1p cvg2=0.3p cload2=0.2p cvcm=2p
* a step of 1 V is about nine times the slew rate over 2 pi GBW (0.11 V at tt), so the ota slews from 20%
* to 80% of it
.param step=1 rise=0.2u fall=0.9u
* dac edges of the second integrator at 0.3 and 1.0 us, of the first at 0.5 and 1.2 us
.param flip2=0.3u back2=1.0u edge1=0.5u turn1=0.8u edge2=1.2u
* half of full scale at the first input, the peak of the -6 dBFS tone, so that after each edge the output
* slope is the loop file's largest, full scale plus that input over r1 c1
.param swing={fs_ratio*vdd/2}
.csparam risev={rise}
.csparam fallv={fall}
.csparam flip2v={flip2}
.csparam back2v={back2}
.csparam edge1v={edge1}
.csparam edge2v={edge2}
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vcm vcm 0 {vdd/2}
vstep drive 0 pwl(0 {vdd/2-step/2} {rise} {vdd/2-step/2} {rise+1n} {vdd/2+step/2} {fall} {vdd/2+step/2}
+ {fall+1n} {vdd/2-step/2})

* switches close each integrating capacitor for the operating point and open at 20 ns, before any step
vhold hold 0 pwl(0 1 20n 1 21n 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* follower with the loop bench's load
ib1 ibias1 0 {ibias_ota}
xfollower drive out_follower out_follower ibias1 vdd vddo 0 ota
cload_follower out_follower 0 {cvcm}
rload_follower out_follower vcm {divider_ohm}

* first integrator. vin through r1 can ask at most vdd/2 over r1 c1 of the output (1.36 V/us at 3.6 V),
* under a third of the slew rate, so the step drives the non-inverting input and the far end of r1
* together. c1 carries the virtual ground along and the output must follow the step
ib2 ibias2 0 {ibias_ota}
xint1 drive vg_int1 out_int1 ibias2 vdd vddo 0 ota
rin_int1 drive vg_int1 {r1_ohm}
cint_int1 out_int1 vg_int1 {c1_f}
shold_int1 out_int1 vg_int1 hold 0 hold_switch
cload_int1 out_int1 0 {cload1}
rload_int1 out_int1 vcm {r2_ohm}

* dac currents, a fraction of vdd across a res_xhigh_po copy of r1 so that they follow the corner and the
* supply, switched by ideal edges of 1 ns
efull1 full1 0 vdd 0 {fs_ratio*dac1_ratio}
xcopy1 full1 sense1 0 sky130_fd_pr__res_xhigh_po w={r1_w_um} l={r1_l_um}
vsense1 sense1 0 dc 0
efull2 full2 0 vdd 0 {fs_ratio*dac2_ratio}
xcopy2 full2 sense2 0 sky130_fd_pr__res_xhigh_po w={r1_w_um} l={r1_l_um}
vsense2 sense2 0 dc 0

* second integrator. its input through r2 takes the dac current away, so the output rests until the dac
* reverses; it then steps by 2 I2 rz and ramps at 2 I2 / c2 until the dac turns back
ib3 ibias3 0 {ibias_ota}
xint2 vcm vg2 out_int2 ibias3 vdd vddo 0 ota
hin2 in2 vcm vsense2 {-r2_ohm}
rin2 in2 vg2 {r2_ohm}
rzero out_int2 zero2 {rz_ohm}
cint2 zero2 vg2 {c2_f}
shold2 out_int2 vg2 hold 0 hold_switch
cvg2 vg2 0 {cvg2}
cload2 out_int2 0 {cload2}
rload2 out_int2 vcm {divider_ohm}
vsign2 sign2 0 pwl(0 1 {flip2} 1 {flip2+1n} -1 {back2} -1 {back2+1n} 1)
bdac2 0 vg2 i=i(vsense2)*v(sign2)

* first integrator with its dac, where a high decision sinks I1 from vg1. from 50 ns vin holds the output
* ramping, and the dac reverses at edge1 with vin below vcm and at edge2 with vin above it, so that each edge
* turns the output to its largest slope. the ramp copy runs at the same slopes and reverses where nothing is read
vin1 in1 0 pwl(0 {vdd/2} 50n {vdd/2} 51n {vdd/2-swing} {turn1} {vdd/2-swing} {turn1+1n} {vdd/2+swing})
vsign1 sign1 0 pwl(0 0 50n 0 51n 1 {edge1} 1 {edge1+1n} -1 {edge2} -1 {edge2+1n} 1)
ib4 ibias4 0 {ibias_ota}
xedge vcm vg1 out_edge ibias4 vdd vddo 0 ota
rin_edge in1 vg1 {r1_ohm}
cint_edge out_edge vg1 {c1_f}
shold_edge out_edge vg1 hold 0 hold_switch
cload_edge out_edge 0 {cload1}
rload_edge out_edge vcm {r2_ohm}
bdac_edge 0 vg1 i=i(vsense1)*v(sign1)

vsign_ramp sign_ramp 0 pwl(0 0 50n 0 51n -1 {turn1} -1 {turn1+1n} 1)
ib5 ibias5 0 {ibias_ota}
xramp vcm vg1_ramp out_ramp ibias5 vdd vddo 0 ota
rin_ramp in1 vg1_ramp {r1_ohm}
cint_ramp out_ramp vg1_ramp {c1_f}
shold_ramp out_ramp vg1_ramp hold 0 hold_switch
cload_ramp out_ramp 0 {cload1}
rload_ramp out_ramp vcm {r2_ohm}
bdac_ramp 0 vg1_ramp i=i(vsense1)*v(sign_ramp)

.control
set numdgt = 8
tran 0.5n 1.6u 0 0.5n

* 20% and 80% of each output step, between the level before it and the settled level before the next
let before = risev - 10n
let after = fallv - 10n
let done = 1.6u - 10n
foreach use follower int1
  meas tran low find v(out_$use) at=$&before
  meas tran high find v(out_$use) at=$&after
  meas tran back find v(out_$use) at=$&done
  let up20 = low + 0.2*(high - low)
  let up80 = low + 0.8*(high - low)
  let down20 = high - 0.2*(high - back)
  let down80 = high - 0.8*(high - back)
  meas tran up20_s when v(out_$use)=$&up20 rise=1 from=$&risev to=$&fallv
  meas tran up80_s when v(out_$use)=$&up80 rise=1 from=$&risev to=$&fallv
  meas tran down20_s when v(out_$use)=$&down20 fall=1 from=$&fallv
  meas tran down80_s when v(out_$use)=$&down80 fall=1 from=$&fallv
  echo "step_point $use rise $&low $&high $&up20_s $&up80_s"
  echo "step_point $use fall $&high $&back $&down20_s $&down80_s"
end

* largest slope of the second output in the half period after each dac edge
let window = 125n
let slope2 = deriv(v(out_int2))
let flip_end = flip2v + window
let back_end = back2v + window
meas tran up_peak max slope2 from=$&flip2v to=$&flip_end
meas tran down_peak min slope2 from=$&back2v to=$&back_end
echo "slope_point int2 rise $&up_peak"
echo "slope_point int2 fall $&down_peak"

* first virtual ground from vcm in the half period after each dac edge, with the edge and with the ramp alone
let edge1_end = edge1v + window
let edge2_end = edge2v + window
let away_edge = v(vg1) - v(vcm)
let away_ramp = v(vg1_ramp) - v(vcm)
foreach case edge ramp
  meas tran rise_high max away_$case from=$&edge1v to=$&edge1_end
  meas tran rise_low min away_$case from=$&edge1v to=$&edge1_end
  meas tran fall_high max away_$case from=$&edge2v to=$&edge2_end
  meas tran fall_low min away_$case from=$&edge2v to=$&edge2_end
  echo "ground_point $case rise $&rise_high $&rise_low"
  echo "ground_point $case fall $&fall_high $&fall_low"
end
.endc
.end
