* bias: ota bias currents, dac full scale, vcm and supply current of the cell
.include $ROOT/build/netlist/design.spice
.csparam fs={fs_ratio}
.csparam vddv={vdd}
vdd vdd 0 {vdd}
xdut ib1 ib2 ib3 ifs vmid vdd 0 bias

* each sink into a pmos diode of the size of ota's mb0, and the full-scale sink into one like it, each
* fed through its own meter from the bench's supply, so that vdd carries the cell's current alone
vload load 0 {vdd}
vm1 load l1 dc 0
vm2 load l2 dc 0
vm3 load l3 dc 0
vmf load lf dc 0
xl1 ib1 ib1 l1 l1 sky130_fd_pr__pfet_g5v0d10v5 w=41.68 l=3 nf=8
xl2 ib2 ib2 l2 l2 sky130_fd_pr__pfet_g5v0d10v5 w=41.68 l=3 nf=8
xl3 ib3 ib3 l3 l3 sky130_fd_pr__pfet_g5v0d10v5 w=41.68 l=3 nf=8
xlf ifs ifs lf lf sky130_fd_pr__pfet_g5v0d10v5 w=41.68 l=3 nf=8

* a kit copy of r1 at this corner and sample, against which the full scale is nominal
vcopy top 0 1
xcopy top sense 0 sky130_fd_pr__res_xhigh_po w={r1_w_um} l={r1_l_um}
vsense sense 0 dc 0

* the direct newton iteration from zero can overflow the voltage coefficient of res_xhigh_po's body
* (an error that voids the run, though gmin stepping then finds the point), so it is left out
.options noopiter

.control
op
let ib1_ua = 1e6 * i(vm1)
let ib2_ua = 1e6 * i(vm2)
let ib3_ua = 1e6 * i(vm3)
let ifs_ua = 1e6 * i(vmf)
let r1_copy_ohm = 1 / i(vsense)
let nominal_ua = 1e6 * fs * vddv / r1_copy_ohm
let fs_over_nominal = ifs_ua / nominal_ua
let vcm_over_half = v(vmid) / (vddv / 2)
let idd_ua = -1e6 * i(vdd)
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "ifs_ua = $&ifs_ua"
echo "r1_copy_ohm = $&r1_copy_ohm"
echo "fs_over_nominal = $&fs_over_nominal"
echo "vcm_over_half = $&vcm_over_half"
echo "idd_ua = $&idd_ua"
.endc
.end
