* iq: class-ab quiescent current of the ota at vddo, output at vcm, no load
.include $ROOT/build/netlist/design.spice
.csparam tolerance={iq_tolerance}
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vcm inp 0 {vdd/2}
ib ibias 0 {ibias_ota}
xdut inp out out ibias vdd vddo 0 ota
.control
op
let iq = -i(vddo)*1e6
echo "iq_ua = $&iq"
echo "iq_tolerance = $&tolerance"
.endc
.end
