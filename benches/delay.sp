* delay: comparator delay from the rising clock edge to the sr-latch output against the input overdrive,
* and from the falling edge to dout
* the clock of ctdsm, 4 MHz; one preparing decision at 10 ns, the measured one at 260 ns
.param period=250n edge=10n ramp=0.1n
.param cm={vdd/2} prep=0.1 v=0
.csparam vddv={vdd}
.csparam periodv={period}
.csparam edgev={edge}
.csparam rampv={ramp}
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {edge} {ramp} {ramp} {period/2-ramp} {period})
* the input steps from the preparing level to the measured one while clk is low
vinp inp 0 pwl(0 {cm+prep/2} {edge+period*0.6} {cm+prep/2} {edge+period*0.6+1n} {cm+v/2})
vinm inm 0 pwl(0 {cm-prep/2} {edge+period*0.6} {cm-prep/2} {edge+period*0.6+1n} {cm-v/2})
xdut inp inm clk dout doutb vdd 0 comparator
* the dac switches that dout and doutb drive in ctdsm
cdout dout 0 50f
cdoutb doutb 0 50f

* a 10 uV input is under ngspice's default vntol and leaves the trip point tens of microvolts off with the
* default reltol; at these tolerances it moves by 2 uV from reltol 1e-5 to 1e-6 at tt
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 chgtol=1e-18

.control
set numdgt = 12
let half = vddv/2
let rising = edgev + periodv + rampv/2
let falling = edgev + 1.5*periodv + rampv/2
let settled = edgev + 1.5*periodv - 5e-9
let stop = edgev + 1.5*periodv + 20e-9
set half = "$&half"
set rising = "$&rising"
set falling = "$&falling"
set settled = "$&settled"
set stop = "$&stop"

foreach shift 0 -1 1
  let level = vddv/2 + $shift
  alterparam cm = $&level

  * trip point after a high decision: the decision goes low below it
  alterparam prep = 0.1
  set low = -50e-3
  set high = 50e-3
  repeat 20
    let mid = ($low + $high)/2
    set mid = "$&mid"
    alterparam v = $mid
    reset
    tran 10p $stop 0 0.5n
    meas tran state find v(xdut.decision) at=$settled
    if state < $half
      set low = $mid
    else
      set high = $mid
    end
    destroy all
  end
  let trip = ($low + $high)/2
  set after_high = "$&trip"

  * trip point after a low decision: the decision goes high above it
  alterparam prep = -0.1
  set low = -50e-3
  set high = 50e-3
  repeat 20
    let mid = ($low + $high)/2
    set mid = "$&mid"
    alterparam v = $mid
    reset
    tran 10p $stop 0 0.5n
    meas tran state find v(xdut.decision) at=$settled
    if state > $half
      set high = $mid
    else
      set low = $mid
    end
    destroy all
  end
  let trip = ($low + $high)/2
  set after_low = "$&trip"

  * a trip point at the end of the search means no decision within the half period at this common mode
  let undecided = (abs($after_high) gt 49e-3) + (abs($after_low) gt 49e-3)
  if undecided > 0
    echo "undecided_point $shift $after_high $after_low"
    continue
  end
  echo "trip_point $shift $after_high $after_low"

  * overdrive beyond the trip point of the decision before, three points a decade, each sign
  foreach overdrive 1e-5 2.2e-5 4.6e-5 1e-4 2.2e-4 4.6e-4 1e-3 2.2e-3 4.6e-3 1e-2 2.2e-2 4.6e-2 1e-1
    foreach sign 1 -1
      if $sign > 0
        let input = $after_low + $overdrive
        alterparam prep = -0.1
      else
        let input = $after_high - $overdrive
        alterparam prep = 0.1
      end
      alterparam v = $&input
      reset
      tran 10p $stop 0 0.5n
      meas tran decided when v(xdut.decision)=$half td=$rising cross=1
      meas tran retimed when v(dout)=$half td=$falling cross=1
      let delay = decided - $rising
      let retime = retimed - $falling
      echo "delay_point $shift $sign $overdrive $&delay $&retime"
      if $shift = 0 & $overdrive = 1e-3
        * charge into each input from the rising to the falling edge, fC
        meas tran qinp integ i(vinp) from=$rising to=$falling
        meas tran qinm integ i(vinm) from=$rising to=$falling
        let kick_inp = -qinp*1e15
        let kick_inm = -qinm*1e15
        echo "kickback_point $sign $&kick_inp $&kick_inm"
      end
      destroy all
    end
  end
end
.endc
.end
