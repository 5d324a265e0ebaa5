* swing: open-loop dc gain of the ota with the output servoed across its range
.include $ROOT/build/netlist/design.spice
.param gain_floor_db=60
.csparam vddv={vdd}
.csparam margin={rail_margin_v}
.csparam floor={gain_floor_db}
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vcm vcm 0 {vdd/2}
ib ibias 0 {ibias_ota}
vin inp vcm dc 0 ac 1
xdut inp inm out ibias vdd vddo 0 ota

* dc servo holds out at vset and opens above a few millihertz; a servo gain
* of 1e4 left ngspice's operating point unconverged at some levels, 10 does not.
* where the ota runs out of gain the servo misses vset, which is a real loss of
* swing, but an input beyond the rails means that the operating point failed
vset vset 0 {vdd/2}
eservo servo vcm out vset 10
lservo servo inm 1e9
cservo inm 0 1

* load: r2 to the second virtual ground and the first dac's full scale toward the nearer rail.
* the dac puts a fraction of vdd across a res_xhigh_po copy of r1, so its current follows the
* corner and the supply
rload out vcm {r2_ohm}
efull full 0 vdd 0 {fs_ratio*dac1_ratio}
xcopy full sense 0 sky130_fd_pr__res_xhigh_po w={r1_w_um} l={r1_l_um}
vsense sense 0 dc 0
fdac 0 dac vsense 1
vdac dac out dc 0

* the ac analysis keeps its operating point, which the stray check reads
.options keepopinfo

.control
echo "gain_floor_db = $&floor"

* gain at the rail margins
let level = margin
alter vset dc = $&level
alter fdac gain = 1
ac lin 1 1 1
let gain = db(v(out))
echo "gain_low_db = $&gain"
setplot previous
let idac_ua = 1e6 * i(vdac)
echo "idac_ua = $&idac_ua"
let stray = abs(v(inm) - vddv/2)
if stray > vddv/2 + 0.5
  echo "error: no operating point at $&margin V, inm at $&v(inm) V"
end
destroy all
let level = vddv - margin
alter vset dc = $&level
alter fdac gain = -1
ac lin 1 1 1
let gain = db(v(out))
echo "gain_high_db = $&gain"
setplot previous
let stray = abs(v(inm) - vddv/2)
if stray > vddv/2 + 0.5
  echo "error: no operating point at $&level V, inm at $&v(inm) V"
end
destroy all

* gain from the middle of the range toward each rail, each point printed for the swing figures. the walk
* stops at the first point under the floor past the first, the last point that the swing figure reads
alter fdac gain = 1
set first = 1
foreach distance 1.3 1.25 1.2 1.15 1.1 1.05 1 0.95 0.9 0.85 0.8 0.75 0.7 0.65 0.6 0.59 0.58 0.57 0.56 0.55 0.54 0.53 0.52 0.51 0.5 0.49 0.48 0.47 0.46 0.45 0.44 0.43 0.42 0.41 0.4 0.39 0.38 0.37 0.36 0.35 0.34 0.33 0.32 0.31 0.3 0.29 0.28 0.27 0.26 0.25 0.24 0.23 0.22 0.21 0.2 0.19 0.18 0.17 0.16 0.15 0.14 0.13 0.12 0.11 0.1 0.09 0.08 0.07 0.06 0.05
  alter vset dc = $distance
  ac lin 1 1 1
  let gain = db(v(out))
  echo "swing_point low $distance $&gain"
  set below = 0
  if gain < floor
    set below = 1
  end
  setplot previous
  let stray = abs(v(inm) - vddv/2)
  if stray > vddv/2 + 0.5
    echo "error: no operating point at $distance V, inm at $&v(inm) V"
  end
  destroy all
  if $first = 0
    if $below = 1
      break
    end
  end
  set first = 0
end
alter fdac gain = -1
set first = 1
foreach distance 1.3 1.25 1.2 1.15 1.1 1.05 1 0.95 0.9 0.85 0.8 0.75 0.7 0.65 0.6 0.59 0.58 0.57 0.56 0.55 0.54 0.53 0.52 0.51 0.5 0.49 0.48 0.47 0.46 0.45 0.44 0.43 0.42 0.41 0.4 0.39 0.38 0.37 0.36 0.35 0.34 0.33 0.32 0.31 0.3 0.29 0.28 0.27 0.26 0.25 0.24 0.23 0.22 0.21 0.2 0.19 0.18 0.17 0.16 0.15 0.14 0.13 0.12 0.11 0.1 0.09 0.08 0.07 0.06 0.05
  let level = vddv - $distance
  alter vset dc = $&level
  ac lin 1 1 1
  let gain = db(v(out))
  echo "swing_point high $distance $&gain"
  set below = 0
  if gain < floor
    set below = 1
  end
  setplot previous
  let stray = abs(v(inm) - vddv/2)
  if stray > vddv/2 + 0.5
    echo "error: no operating point at $&level V, inm at $&v(inm) V"
  end
  destroy all
  if $first = 0
    if $below = 1
      break
    end
  end
  set first = 0
end
.endc
.end
