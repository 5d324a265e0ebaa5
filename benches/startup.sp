* startup: the bias currents after vdd rises from 0 in 1 us and in 100 us, every node from 0
.include $ROOT/build/netlist/design.spice
.param ramp=1u
vdd vdd 0 pwl 0 0 {ramp} {vdd}
xdut ib1 ib2 ib3 ifs vmid vdd 0 bias

* the loads of the bias bench, on the same ramp
vload load 0 pwl 0 0 {ramp} {vdd}
vm1 load l1 dc 0
vm2 load l2 dc 0
vm3 load l3 dc 0
vmf load lf dc 0
xl1 ib1 ib1 l1 l1 sky130_fd_pr__pfet_g5v0d10v5 w=41.68 l=3 nf=8
xl2 ib2 ib2 l2 l2 sky130_fd_pr__pfet_g5v0d10v5 w=41.68 l=3 nf=8
xl3 ib3 ib3 l3 l3 sky130_fd_pr__pfet_g5v0d10v5 w=41.68 l=3 nf=8
xlf ifs ifs lf lf sky130_fd_pr__pfet_g5v0d10v5 w=41.68 l=3 nf=8

* the trapezoidal rule rings in the meters' currents from step to step by about 1%, where gear does not
.options method=gear

.control
set wr_singlescale
set wr_vecnames
foreach ramp 1u 100u
  alterparam ramp = $ramp
  reset
  * 60 us past the ramp, three times the start-up row's limit. steps of a hundredth of the ramp keep
  * newton off the second solution of res_xhigh_po's voltage coefficient, thousands of volts across
  * the dac divider, which a 100 ns step reached on the 1 us ramp
  let stop = $ramp + 60u
  let most = $ramp / 100
  tran 20n $&stop 0 $&most uic
  wrdata startup_$ramp i(vm1) i(vm2) i(vm3) i(vmf)
  echo "startup_ramp $ramp startup_$ramp"
  destroy all
end
.endc
.end
