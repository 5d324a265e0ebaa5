* iq_supply: class-ab quiescent current of the ota against supply, biased from the bias cell, no load
.include $ROOT/build/netlist/design.spice
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vcm inp 0 {vdd/2}
xbias ibias nb2 nb3 ifs vmid vdd 0 bias
xl2 nb2 nb2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=41.68 l=3 nf=8
xl3 nb3 nb3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=41.68 l=3 nf=8
xlf ifs ifs vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=41.68 l=3 nf=8
xdut inp out out ibias vdd vddo 0 ota

* from zero, newton and then gmin stepping can drive the dac loop's nodes to hundreds of volts, where the
* body model of res_xhigh_po overflows and voids the run; a guess at the dac reference's two inputs
* keeps them off at every corner of the sweep
.nodeset v(xbias.vr)={fs_ratio*vdd} v(xbias.ref)={fs_ratio*vdd}

.control
foreach supply 2.7 2.8 2.9 3.0 3.1 3.2 3.3 3.4 3.5 3.6
  alter vdd dc = $supply
  alter vddo dc = $supply
  let half = $supply / 2
  alter vcm dc = $&half
  op
  let iq = -i(vddo) * 1e6
  echo "iq_supply_point $supply $&iq"
  destroy all
end
.endc
.end
