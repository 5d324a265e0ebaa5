# Loop model

The loop of `ctdsm` is a cascade of two inverting active-RC integrators with distributed feedback and a resonator. `r1` takes `vin` into the first virtual ground `vg1`, and `c1` integrates it onto `v1`. `r2` takes `v1` into `vg2`, and `rz` in series with `c2` integrates it onto `v2`. A divider from `v2` to `vcm` drives the non-inverting input of the first `ota`. The comparator samples `v2` against `vcm` on the rising clock edge, and the retiming latch starts the NRZ DAC pulse on the falling edge, so the pulse of decision n runs from n + alpha to n + beta periods, with alpha = 0.5 plus the retiming delay and beta = alpha + 1. A high decision sinks I1 from `vg1` and sources I2 into `vg2`. Both currents are fractions of vdd over a resistor of r1's kind, so full scale (FS = I1 r1) is `fs_ratio` times vdd and every voltage of the loop scales with the supply.

`rz` carries the direct path that compensates the half-period delay. The resonator needs the divider: both integrators invert, so a resistor from `v2` into `vg1` would close a positive loop (finding R1 of the design review).

The integrating capacitors are trimmed by the static code `trim[3:0]`, so the loop sees only the residual RC that the tuning search leaves, and it is derived for RC 0.9 to 1.1 (Trim and reset code).

The loop file `sizes/ctdsm.loop.toml` holds the loop at nominal RC and its figures. It is written by `make loop` (`hyaline-loop loop`), which took 17 minutes on 8 cores for the committed file and is run only when the loop model changes. `hyaline-loop loop --table sizes/ctdsm.loop.toml` prints it without simulating, and `.ci/run` does so. The design parameter file copies the values from it for the benches.

| Value | Meaning |
|---|---|
| `fs_ratio` | FS over vdd, peak |
| `r1`, `c1`, `r2`, `c2`, `rz` | integrator parts at nominal RC |
| `divider`, `divider_ohm` | resonator divider ratio, from `v2` to `vcm`, and its total resistance |
| `dac1_ratio`, `dac2_ratio` | DAC currents over the full-scale current FS/r1 |
| `alpha`, `beta`, `retime` | pulse edges in periods after the sample, and the retiming delay they assume (2 ns) |

## Models

The loop's parts are an element list from which a modified nodal analysis gives the state-space form. Capacitor voltages are the states. With a gain-bandwidth product each amplifier output is one more, dv/dt = 2 pi GBW (v+ - v-), and with a second pole as well each amplifier has an inner state w, dw/dt = 2 pi GBW (v+ - v-), which its output follows, dv/dt = 2 pi p2 (w - v). Signs come from the element list, the same list that the tests write out as SPICE.

| Model | Method | Used for |
|---|---|---|
| DT model | impulse-invariant mapping of the CT loop for a rectangular pulse from alpha to beta, with the matrix exponential; exact for edges without jitter, so it makes the simulator's decisions | the NTF match, the fit to the pulse response, the search and the window costs |
| edge-timed simulator | exact integration from event to event (samples and pulse edges), the tone carried as two extra states; takes a list of edge times and a seed | every reported SQNR and excursion of the span |
| DT error-mapping model | the same mapping split into the terms of the loop filter's partial-fraction expansion, each decision taken through coefficients that its jittered pulse edges set (Tables I and II of "Analysis of Clock-Jitter Effects in Continuous-Time Delta-Sigma Modulators Using Discrete-Time Models"); poles at s = 0, up to three, give Table I's terms, every other single pole a term of Table II, and a loop may be given as terms, which are held against its state-space model | the jitter study on `ctdsm` and three other loops, against the edge-timed simulator (the document Jitter study) |
| comparator delay model | the edge-timed simulator with each edge of an NRZ pulse moved by d0 + d1/abs(v)^x1 of its decision's comparator input ("Signal-dependent timing jitter in continuous-time sigma-delta modulators") | the comparator delay study (the document Comparator delay study) |
| large-signal loop | fixed-step Runge-Kutta, 96 steps a period, each amplifier dv/dt = SR tanh(2 pi GBW (v+ - v-)/SR) and held at the rails | the rz step and the overload case |

Every SQNR is the mean of 32 coherent 4096-point records with a Hann window, tone at bin 7 (6.84 kHz) at -6 dBFS, noise from bin 2 to bin 32 (31.25 kHz) without the tone's three bins. The records differ by the tone's phase, drawn from a fixed seed, and the first 256 periods are dropped.

## Choice of the NTF

The NTF is that of a single-bit second-order loop with its zero pair in band and its poles from a second-order Butterworth high-pass, scaled to a given out-of-band gain. Its loop filter 1/NTF - 1 is matched by the CT loop with ideal amplifiers at a chosen RC, with the third numerator term that the half-period delay brings set to zero by `rz`. This is the ideal loop. The loop that is built is the ideal loop refitted for its amplifiers (Amplifiers in the loop).

The divider damps the resonator, so its poles can't lie on the unit circle, and the solve matches their angle to the target's zero angle. The loop before this one matched the z^-1 term of the denominator, the sum of the two poles, instead. With the poles just inside the unit circle that sum needs a much smaller angle, and its resonator sat at 15.3 kHz at nominal RC where its target named 31.74 kHz (finding R34).

Because `rz` times the DAC current does not move with RC while the integrators do, the loop changes shape across the span. The search therefore varies three things, the out-of-band gain, the zero frequency and the RC of the match, and keeps the loop whose largest shortfall against 72 dB at RC 0.9, 0.95, 1, 1.05 and 1.1 is least, each candidate refitted for amplifiers of G/rc at 65 degrees and scored with them in. A candidate whose largest excursion at the reset code's fast end, effective RC 0.70, is more than three times its largest over the span is taken as running away and scores 100. The search is a differential evolution with a fixed seed and a fixed count of generations (40 generations of 30), scored on 128 records of a seed of its own, so that the figures below come from records the search never saw. It runs with the first integrator gain a1 = T/(r1 c1) at 0.35 and the second integrator scaled by 0.1, near what the swing fit sets, because the fit for the amplifiers depends on that scale. For one candidate at 14 MHz the fit at a scale of 1 left about 150 times the residual of the fit at 0.12, and its score at RC 0.9 fell by 2.6 dB.

The search takes 128 records where the plan asks 32. On 32 records the search for 14 MHz settled on a loop that gave 71.69 dB at RC 1.1 on 256 fresh records, and on 128 records on one that gave 72.26 dB there, since the search favours the records it was scored on. The committed figures are on 1,024 records of the span's seed.

Afterwards `c1` is set so that the larger excursion of `v1` over the span is 0.85 V at 2.7 V, and the second integrator is scaled for the same on `v2`, both with the amplifiers in, unless the excursion at the reset code (effective RC 0.70 to 1.87) would then pass 1.2 V, in which case that sets the scale. The reset excursions are read on 256 records, since near RC 0.70 the largest come from few records. For the committed loop the reset code sets both scales.

The committed loop is derived for G = 8 MHz. It matches the NTF of out-of-band gain 2.40, zeros at 0.688 of the band edge (21.49 kHz), at RC 0.913. Its values, from `make loop` on the loop file as committed, beside those of the loop before, derived over the untrimmed span:

| Value | Built, nominal RC | Ideal loop | Loop before, built |
|---|---|---|---|
| `r1`, `c1` | 100 kOhm, 7.65 pF | 100 kOhm, 7.65 pF | 100 kOhm, 13.21 pF |
| `r2`, `c2`, `rz` | 100 kOhm, 9.74 pF, 23.66 kOhm | 100 kOhm, 10.20 pF, 17.45 kOhm | 100 kOhm, 10.45 pF, 10.50 kOhm |
| `divider` | 0.01190 of 1 MOhm | 0.01191 of 1 MOhm | 0.01319 of 1 MOhm |
| `dac2_ratio` | 0.4812 | 0.5057 | 0.5004 |
| `fs_ratio` | 0.3 (0.81 V at 2.7 V) | 0.3 | 0.3 |

The ideal loop is run with ideal amplifiers, and the built loop with amplifiers of G/rc at 65 degrees, on 1,024 records. The loop before is run on the same records with its own amplifiers at 12 MHz/rc, by the same edge-timed simulator.

| RC | Ideal loop | Built loop | Peak of `v1` | Peak of `v2` | Loop before, built |
|---|---|---|---|---|---|
| 0.9 | 73.77 dB | 73.76 dB | 0.658 V | 0.440 V | 69.35 dB |
| 0.95 | 74.54 dB | 74.52 dB | 0.605 V | 0.402 V | 70.08 dB |
| 1 | 74.45 dB | 74.45 dB | 0.548 V | 0.376 V | 70.76 dB |
| 1.05 | 73.80 dB | 73.93 dB | 0.521 V | 0.358 V | 70.88 dB |
| 1.1 | 73.21 dB | 73.29 dB | 0.496 V | 0.345 V | 70.64 dB |

The standard error of each mean is 0.04 to 0.05 dB, and every point meets the 72 dB target with its amplifiers. The peaks are excursions from `vcm` at 2.7 V, where the rail margin of 0.3 V allows 1.05 V. They are read at every event, on both sides of each DAC edge. Every point is stable and keeps both outputs inside that margin. A point short of 72 dB would stand in `signoff/pending` as a `hyaline:study:loop_sqnr_*` row, and `tests/test_loop_file.py` fails when the list and the loop file disagree. The loop before reached 63.83, 67.73, 70.59, 67.94 and 66.11 dB with its ideal amplifiers at RC 0.59, 0.75, 1, 1.29 and 1.55 (32 records), and 69.35 dB at worst over the trimmed span.

### NTF as built

The loop file states the NTF of the loop that is built beside the target. It is 1/(1 + L(z)/s), where L(z) is the transfer function whose impulse response is the built loop's sampled pulse response with its amplifiers at G and 65 degrees at nominal RC, and s is the second integrator's scale, which the single-bit comparator undoes.

| NTF | Out-of-band gain | Zeros | Radius of the zeros |
|---|---|---|---|
| target of the search | 2.40 | 21.49 kHz | 1 |
| as built | 2.52 | 19.61 kHz | 0.99819 |
| loop before, as built | 1.85 | 15.34 kHz | 0.99836, against its target's 1.34 and 31.74 kHz |

The zeros sit below the target's because the match is made at RC 0.913, and at nominal RC the resonator is slower by that factor. `tests/test_loop_model.py` holds the computed NTF of a loop whose solve is exact (both zeros at DC, so there is no divider) to its target within 1e-6 on the unit circle, and `tests/test_loop_file.py` holds the loop file's figures to a fresh computation.

## Trim and reset code

`c1` and `c2` are each a fixed part of 0.645 times the nominal value and four binary parts of 0.0697, 0.139, 0.279 and 0.557 times it, so that C over its nominal value, k, runs from 0.645 to 1.69 in 15 equal steps. For the committed loop:

| Bank | Fixed | Binary parts |
|---|---|---|
| `c1` | 4.932 pF | 0.533, 1.065, 2.131, 4.261 pF |
| `c2` | 6.280 pF | 0.678, 1.357, 2.713, 5.427 pF |

The search keeps each bit from the top while the replica at the trial code is faster than 1.05 times nominal RC, so it ends at the largest code whose residual rc k lies below 1.05. That threshold, half a step up, makes the pick the nearest code. Over the untrimmed span the residual lies within 0.9476 and 1.0500, and at each point of the table below the loop with its amplifiers at G over the residual meets 72 dB (1,024 records).

| Untrimmed RC | Code | k | Residual | SQNR |
|---|---|---|---|---|
| 0.59 | 15 | 1.6900 | 0.9971 | 74.38 dB |
| 0.75 | 10 | 1.3417 | 1.0063 | 74.35 dB |
| 1 | 5 | 0.9933 | 0.9933 | 74.40 dB |
| 1.29 | 2 | 0.7843 | 1.0118 | 74.41 dB |
| 1.40 | 1 | 0.7147 | 1.0005 | 74.37 dB |
| 1.55 | 0 | 0.6450 | 0.9998 | 74.52 dB |

Until the search ends the code is 8, k = 1.2023, and the loop sees effective RC 0.709 to 1.864 over the untrimmed span. There it must be stable and stay inside the rails. The bias resistor is trimmed by the same code, so the amplifiers run at G over the effective RC.

| Effective RC | SQNR | Peak of `v1` | Peak of `v2` | Stable |
|---|---|---|---|---|
| 0.70 | 63.20 dB | 1.209 V | 1.048 V | yes |
| 0.9 | 73.76 dB | 0.658 V | 0.440 V | yes |
| 1.2 | 71.84 dB | 0.460 V | 0.324 V | yes |
| 1.55 | 64.48 dB | 0.377 V | 0.276 V | yes |
| 1.87 | 58.75 dB | 0.360 V | 0.252 V | yes |

The rails lie 1.35 V from `vcm` at 2.7 V. At 0.70 the outputs come within 0.14 V of them, which the swing fit's reset limit of 1.2 V sets, and the 0.3 V margin of the trimmed span is not asked there. The loop before gave 67.45 dB and peaks of 0.697 and 0.529 V at effective RC 0.70. `hyaline-loop loop --reset FILE` runs the check again on a loop file's values (32 records) and fails where a point is unstable. `tests/test_trim.py` applies `tests/cases/reset_unstable.patch`, which cuts `rz` to 0.6 of its value in a copy of the loop file, and the check must report the loop unstable at effective RC 0.70.

## Resonator damping

The test of finding R1 holds the resonator poles within 2% of the imaginary axis. The poles of the committed loop sit 6.28% of their magnitude off it at 20.05 kHz, from `.pz` in ngspice and from the eigenvalues alike (those of the loop before sat 6.99% off at 15.5 kHz). The reversed divider gives real poles, as finding R1 expects. The damping belongs to the topology. `v1` follows the divider's share of `v2` through the first `ota`, and the second integrator integrates it, which puts the poles about theta/(2 a1) off the axis, with theta the pole angle in radians a period and a1 = T/(r1 c1). Meeting 2% at 20.05 kHz would take a1 of about 0.79, 2.4 times the 0.327 that the swing fit sets. The test stays in as a listed miss, `hyaline:study:resonator_damping`.

## Amplifiers in the loop

Each amplifier is modelled as GBW/(s (1 + s/p2)). Its GBW goes as G/rc, as a constant-gm bias with a `res_xhigh_po` resistor and MiM Miller capacitors makes it, and its second pole p2 gives a chosen phase margin at unity feedback. With k = tan(90 degrees - PM), p2 = GBW/(k sqrt(1 + k^2)), which is 1.17, 1.94 and 3.60 times the GBW at 55, 65 and 75 degrees. The crossover then falls at 0.82 and 0.97 of the GBW at 55 and 75 degrees. The loop is derived for 65 degrees.

The ideal derivation solves for the loop with ideal amplifiers. Then `c2`, `rz`, the divider and `dac2_ratio` are refitted by least squares so that the sampled pulse response l[1..64] of the loop with its amplifiers at G over the design RC matches that of the ideal loop at the design RC. Each sample's residual is taken over the largest ideal sample, l1 to l4 are weighted 10 and the rest 1. The angle of the resonator's poles, which sets the NTF zeros, is held with a scale of 1e-4 rad. For the committed loop the rms residual is 1.6e-4, the largest sample is off by 2.6e-4 of the largest ideal sample, and the angle by 1.5e-9 rad. The fit raised `rz` by 35.6% and lowered `dac2_ratio` by 4.9% and `c2` by 4.5%, while the divider fell by 0.1%. With ideal amplifiers the fit returns the ideal values, and `tests/test_amplifiers.py` holds it there within 0.1% from a start 20% off.

The window is set first: GBW times rc from 0.8 to 1.2 of G, and a phase margin of 55 to 75 degrees. G is the lowest point of the grid 6, 8, 10, 12, 14 and 16 MHz at which the loop derived for G costs less than 1 dB against its ideal loop everywhere in the window and meets 72 dB at every RC of the span on 1,024 records. The cost is the paired mean of the ideal loop's SQNR less the loop's on the same 1,024 records (seed 20261223), plus two standard errors of the paired differences, at GBW times rc over G of 0.8, 0.9, 1, 1.1 and 1.2, at every RC of the span, and at retiming delays of 1 and 4 ns, where the ideal loop runs with the same pulse edges. It is costed at 55, 75 and 85 degrees, 150 points for each G. The window needs the points at 55 and 75 degrees, and the loop file's `upper_edge_deg` is the highest phase margin up to which every point meets the criterion, so that the optimiser can read how far the window reaches.

| G | Worst cost, 55 to 75 degrees | Standard error | Where | Window | Least SQNR over the span |
|---|---|---|---|---|---|
| 6 MHz | 1.11 dB | 0.06 dB | RC 0.9, 0.8 G, 75 degrees, 4 ns | missed | 73.28 dB |
| 8 MHz | 0.57 dB | 0.06 dB | RC 0.9, 0.8 G, 75 degrees, 4 ns | met, up to 85 degrees | 73.29 dB |

Each G has a search of its own. For the committed loop at G = 8 MHz the cost in dB, mean plus two standard errors, the worst of both retimings, is:

| RC | Phase margin | 0.8 G | 0.9 G | G | 1.1 G | 1.2 G |
|---|---|---|---|---|---|---|
| 0.9 | 55 and 75 | 0.70 | 0.41 | 0.30 | 0.15 | 0.12 |
| 0.95 | 55 and 75 | 0.43 | 0.27 | 0.16 | 0.17 | 0.18 |
| 1 | 55 and 75 | 0.13 | 0.16 | 0.13 | 0.18 | 0.29 |
| 1.05 | 55 and 75 | 0.26 | 0.25 | 0.27 | 0.30 | 0.34 |
| 1.1 | 55 and 75 | 0.32 | 0.29 | 0.26 | 0.30 | 0.35 |
| 0.9 | 85 | 0.71 | 0.42 | 0.19 | 0.06 | -0.05 |
| 0.95 | 85 | 0.44 | 0.32 | 0.18 | 0.14 | 0.21 |
| 1 | 85 | 0.11 | -0.01 | 0.15 | 0.17 | 0.26 |
| 1.05 | 85 | 0.08 | 0.11 | 0.24 | 0.26 | 0.32 |
| 1.1 | 85 | -0.16 | 0.00 | 0.21 | 0.24 | 0.32 |

Untracked, with the GBW held at 0.7, 1 and 1.4 times G whatever the RC and 65 degrees of phase margin, the same loop's worst mean costs over the span are 0.94, 0.17 and 0.35 dB (at RC 0.9, 1.1 and 1.1). The loop before was derived for G = 12 MHz over the untrimmed span, where its worst window cost was 0.80 dB (RC 1, 0.8 G, 55 degrees, 4 ns) and 6, 8 and 10 MHz missed.

Every figure of this section is from `make loop` (`hyaline-loop loop`), which took 17 minutes on 8 cores, and `hyaline-loop loop --table sizes/ctdsm.loop.toml` prints them.

A second simulation checks the model. `tests/test_amplifiers_spice.py` runs the built loop in ngspice from `tests/cases/loop_amplifiers.spice`, with each amplifier a transconductance into 1 pF and a buffer at G/rc, and drives both DACs from the decisions that the edge-timed simulator recorded. Over 64 periods the sampled comparator input agrees with the simulator's within 1% of its peak at RC 0.9 and 1.1, while the same deck with its amplifiers at 2 G/rc misses. `tests/test_loop_spice.py` holds the poles of the two-pole model against ngspice's `.pz` within 0.1%.

### Slew rate

The first integrator must slew at its largest output slope, which is the DAC current plus the input current over `c1` just after a DAC edge. When the second DAC current reverses, `v2` must first step by 2 I2 rz and then ramp, and the step must be slewed within half the time from the DAC edge to the next sample, leaving the other half to settle. The slopes are read with ideal amplifiers, so that the step shows as a step. Both limits are taken at every RC of the trimmed span at 3.6 V, where the DAC currents are largest. The tail currents follow the reference current, which goes as 1/R, so the slew rate at RC is the nominal one over RC, and each limit is referred to nominal RC by multiplying it by RC. The worst of each integrator is the limit that the bias must meet.

| RC | Slope of `v1` | Ramp of `v2` | rz step | Second limit at RC |
|---|---|---|---|---|
| 0.9 | 2.35 V/us | 2.08 V/us | 0.245 V | 6.07 V/us |
| 0.95 | 2.22 V/us | 1.95 V/us | 0.245 V | 5.93 V/us |
| 1 | 2.11 V/us | 1.82 V/us | 0.245 V | 5.81 V/us |
| 1.05 | 2.01 V/us | 1.70 V/us | 0.245 V | 5.69 V/us |
| 1.1 | 1.92 V/us | 1.59 V/us | 0.245 V | 5.58 V/us |

Referred to nominal RC, the first integrator needs 2.11 V/us (worst at RC 0.9) and the second 6.13 V/us (worst at RC 1.1, where the rz step, which does not move with RC, must be slewed by a bias that has fallen by 1.1). The loop before needed 1.23 and 3.91 V/us over the untrimmed span. Its `c1` was 13.21 pF and its rz step 0.113 V, against 7.65 pF and 0.245 V now. At the reset code, at effective RC 0.70, the limits at that RC are 3.03 and 7.59 V/us. They are printed only, since there the loop is asked to recover and not to meet its SQNR.

The rz step is also run as a large-signal event at RC 0.9 and 1.1. Both amplifiers are single-pole at G/rc and slew at the larger of the two referred limits over rc through the tanh of their input pairs. The tanh's linear range is the slew rate over 2 pi GBW, and both go as 1/R, so the range is the same at every RC, as it is for input pairs at a fixed inversion level. Against the linear single-pole loop at the same GBW on the same 32 records, the step costs -0.70 dB (standard error 0.31) at RC 0.9 and -0.15 dB (0.28) at RC 1.1, both under 1 dB.

## Overload

A -6 dBFS tone runs for 256 periods at 2.7 V, then a 0 dBFS tone for 512 periods, then the -6 dBFS tone again, with both amplifiers at G/rc and the referred slew limit over rc. A record has recovered once both outputs stay within 5% of the largest excursions that the tone alone gave at that RC on the span's or the reset code's records. The case runs at the trimmed span's fast end and at both ends of the reset code's span. During the burst `v2` reaches the rail at RC 0.9 and 0.70.

| RC | Peak of `v1` during the burst | Peak of `v2` | Recovery, worst of 8 records |
|---|---|---|---|
| 0.9 | 0.85 V | 1.35 V | 16 periods |
| 0.70, reset code | 1.15 V | 1.35 V | 1 period |
| 1.87, reset code | 0.61 V | 0.95 V | 6 periods |

At effective RC 0.70 the tone alone already takes the outputs to 1.21 and 1.05 V, so recovery is counted from near the rails. The loop before recovered in 7 periods at RC 0.59.
