# Loop model

The loop of `ctdsm` is a cascade of two inverting active-RC integrators with distributed feedback and a resonator. `r1` takes `vin` into the first virtual ground `vg1`, and `c1` integrates it onto `v1`. `r2` takes `v1` into `vg2`, and `rz` in series with `c2` integrates it onto `v2`. A divider from `v2` to `vcm` drives the non-inverting input of the first `ota`. The comparator samples `v2` against `vcm` on the rising clock edge, and the retiming latch starts the NRZ DAC pulse on the falling edge, so the pulse of decision n runs from n + alpha to n + beta periods, with alpha = 0.5 plus the retiming delay and beta = alpha + 1. A high decision sinks I1 from `vg1` and sources I2 into `vg2`. Both currents are fractions of vdd over a resistor of r1's kind, so full scale (FS = I1 r1) is `fs_ratio` times vdd and every voltage of the loop scales with the supply.

`rz` carries the direct path that compensates the half-period delay. The resonator needs the divider: both integrators invert, so a resistor from `v2` into `vg1` would close a positive loop (finding R1 of the design review).

The loop file `sizes/ctdsm.loop.toml` holds the loop at nominal RC and its figures. It is written by `make loop` (`hyaline-loop loop`), which takes about 17 minutes on 8 cores and is run only when the loop model changes. `hyaline-loop loop --table sizes/ctdsm.loop.toml` prints it without simulating, and `.ci/run` does so. The design parameter file copies the values from it for the benches.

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

The NTF is that of a single-bit second-order loop with its zero pair in band and its poles from a second-order Butterworth high-pass, scaled to a given out-of-band gain. Its loop filter 1/NTF - 1 is matched by the CT loop with ideal amplifiers at a chosen RC, with the third numerator term that the half-period delay brings set to zero by `rz`. The divider damps the resonator, so the z^-1 term of the denominator is matched rather than the pole angle. This is the ideal loop. The loop that is built is the ideal loop refitted for its amplifiers (Amplifiers in the loop).

The RC product moves from 0.59 to 1.55 of nominal in silicon (finding R18). Because `rz` times the DAC current does not move with RC while the integrators do, the loop changes shape across the span, and no single NTF serves the whole of it. The search therefore varies three things, the out-of-band gain, the zero frequency and the RC of the match, and keeps the loop whose largest shortfall against the targets of the span is least. Each candidate is refitted for amplifiers of G/rc at 65 degrees and scored with them in. The search is a differential evolution with a fixed seed and a fixed count of generations (40 generations of 30), scored on 128 records of a seed of its own, so that the figures below come from records the search never saw. Afterwards `c1` is set so that the larger excursion of `v1` over the span is 0.85 V at 2.7 V, and the second integrator is scaled for the same on `v2`, both with the amplifiers in.

The committed loop is derived for G = 12 MHz. It matches the NTF of out-of-band gain 1.34, zeros at 1.02 of the band edge, at RC 1.47. Its values and figures, from `make loop` on the loop file as committed:

| Value | Built, nominal RC | Ideal loop |
|---|---|---|
| `r1`, `c1` | 100 kOhm, 13.21 pF | 100 kOhm, 13.21 pF |
| `r2`, `c2`, `rz` | 100 kOhm, 10.45 pF, 10.50 kOhm | 100 kOhm, 10.70 pF, 8.65 kOhm |
| `divider` | 0.01319 of 1 MOhm | 0.01312 of 1 MOhm |
| `dac2_ratio` | 0.5004 | 0.4984 |
| `fs_ratio` | 0.3 (0.81 V at 2.7 V) | 0.3 |

The ideal loop is run with ideal amplifiers, and the built loop with amplifiers of G/rc at 65 degrees.

| RC | Ideal loop | Target | Built loop | Peak of `v1` | Peak of `v2` |
|---|---|---|---|---|---|
| 0.59 | 63.83 dB | 65 dB | 63.77 dB | 0.902 V | 0.861 V |
| 0.75 | 67.73 dB | 70 dB | 67.89 dB | 0.604 V | 0.412 V |
| 1 | 70.59 dB | 72 dB | 71.23 dB | 0.423 V | 0.266 V |
| 1.29 | 67.94 dB | 70 dB | 67.60 dB | 0.334 V | 0.182 V |
| 1.55 | 66.11 dB | 65 dB | 65.55 dB | 0.308 V | 0.161 V |

The standard error of each mean is 0.2 to 0.4 dB. The peaks are those of the built loop, excursions from `vcm` at 2.7 V, where the rail margin allows 1.05 V. They are read at every event, on both sides of each DAC edge.

Every point is stable and keeps both outputs 0.3 V inside the rails at 2.7 V. Every point of the ideal loop short of its target stands in `signoff/pending` as a `hyaline:study:loop_sqnr_*` row, and a test fails when the list and the loop file disagree. The targets were set for ideal amplifiers, and six searches were run on them. The first three scored the ideal loop alone, and the last of them was the loop committed before the amplifiers came in. The other three scored the loop with its amplifiers.

| Search | Score | G | RC 0.59 | 0.75 | 1 | 1.29 | 1.55 |
|---|---|---|---|---|---|---|---|
| ideal 1 | ideal loop, 32 records, 20 generations | none | 63.62 | 68.33 | 70.75 | 67.63 | 64.21 |
| ideal 2 | ideal loop, 64 records, 30 generations | none | 65.23 | 68.35 | 71.31 | 68.11 | 64.72 |
| ideal 3 | ideal loop, 128 records, 40 generations | none | 65.42 | 69.22 | 71.55 | 68.44 | 65.02 |
| amplifiers 1, committed | loop at G/rc and 65 degrees | 12 MHz | 63.83 | 67.73 | 70.59 | 67.94 | 66.11 |
| amplifiers 2 | the worse of the ideal loop and the loop at G/rc | 14 MHz | 64.09 | 67.81 | 70.75 | 68.56 | 65.77 |
| amplifiers 3 | as 2, and the loop at 0.8 G/rc and 55 degrees, with ten times any shortfall at RC 0.59 and 1.55 added | none up to 14 MHz | | | | | |

The figures are the ideal loop's, on the 32 records of the span's seed. Amplifiers 2 and 3 used 128 records and 40 generations like the committed search. Amplifiers 3 was stopped after 14 MHz, because its added terms could not be met at the window's slow corner and took over the score: its worst window costs were 4.36, 1.09, 0.93, 1.17 and 0.96 dB at 6 to 14 MHz, none under 1 dB with two standard errors added. The committed search gives the lowest G, so it stays, although its ideal loop falls 1.17 dB short at RC 0.59, where the ideal loop of the search before the amplifiers met the target.

The loop cannot meet all five targets because the direct path and the integrators scale apart by a factor of 2.6 across the span. A loop matched near nominal with a higher out-of-band gain gains at 1.29 and 1.55 and becomes unstable at 0.59, and one with a lower gain does the opposite. The amplifiers add delay that the search must keep robust across the window, which costs a little more of the ideal figures.

## Resonator damping

The test of finding R1 holds the resonator poles within 2% of the imaginary axis. The poles of the committed loop sit 6.99% of their magnitude off it, from `.pz` in ngspice and from the eigenvalues alike. The reversed divider gives real poles, as finding R1 expects. The damping belongs to the topology. `v1` follows the divider's share of `v2` through the first `ota`, and the second integrator integrates it, which puts the poles about theta/(2 a1) off the axis, with theta the pole angle in radians a period and a1 = T/(r1 c1). Meeting 2% at the committed resonator's 15.5 kHz would take a1 of about 0.61, three times the 0.19 that the swing fit sets. The test stays in as a listed miss, `hyaline:study:resonator_damping`.

## Amplifiers in the loop

Each amplifier is modelled as GBW/(s (1 + s/p2)). Its GBW goes as G/rc, as a constant-gm bias with a `res_xhigh_po` resistor and MiM Miller capacitors makes it, and its second pole p2 gives a chosen phase margin at unity feedback. With k = tan(90 degrees - PM), p2 = GBW/(k sqrt(1 + k^2)), which is 1.17, 1.94 and 3.60 times the GBW at 55, 65 and 75 degrees. The crossover then falls at 0.82 and 0.97 of the GBW at 55 and 75 degrees. The loop is derived for 65 degrees, the centre of the window.

The ideal derivation solves for the loop with ideal amplifiers. Then `c2`, `rz`, the divider and `dac2_ratio` are refitted by least squares so that the sampled pulse response l[1..64] of the loop with its amplifiers at G over the design RC matches that of the ideal loop at the design RC. Each sample's residual is taken over the largest ideal sample, l1 to l4 are weighted 10 and the rest 1. The sum of the resonator's two poles, the z^-1 term of its denominator, is held with a scale of 1e-3. For the committed loop the rms residual is 2.1e-4, the largest sample is off by 5.3e-4 of the largest ideal sample, and the pole sum by 2.3e-7. The fit raised `rz` by 21.4% and `dac2_ratio` by 0.4% and lowered `c2` by 2.3%, while the divider rose by 0.6%. With ideal amplifiers the fit returns the ideal values, and `tests/test_amplifiers.py` holds it there within 0.1% from a start 20% off.

The window is set first: GBW times rc from 0.8 to 1.2 of G, and a phase margin of 55 to 75 degrees. G is the lowest point of the grid 6, 8, 10, 12, 14 and 16 MHz at which the loop derived for G costs less than 1 dB against its ideal loop everywhere in the window. The cost is the paired mean of the ideal loop's SQNR less the loop's on the same 1,024 records (seed 20261223), plus two standard errors of the paired differences, at GBW times rc over G of 0.8, 0.9, 1, 1.1 and 1.2, at 55 and 75 degrees, at every RC of the span, and at retiming delays of 1 and 4 ns, where the ideal loop runs with the same pulse edges. That is 100 points for each G.

| G | Worst cost | Standard error | Where | Window |
|---|---|---|---|---|
| 6 MHz | 1.64 dB | 0.07 dB | RC 1.55, 0.8 G, 55 degrees, 1 ns | missed |
| 8 MHz | 2.98 dB | 0.07 dB | RC 1.55, 1.1 G, 55 degrees, 4 ns | missed |
| 10 MHz | 2.32 dB | 0.06 dB | RC 1.55, 0.8 G, 55 degrees, 1 ns | missed |
| 12 MHz | 0.80 dB | 0.08 dB | RC 1, 0.8 G, 55 degrees, 4 ns | met |

Each G has a search of its own, so the costs do not fall steadily with G. For the committed loop at G = 12 MHz the cost in dB, mean plus two standard errors, the worst of both phase margins and both retimings, is:

| RC | 0.8 G | 0.9 G | G | 1.1 G | 1.2 G |
|---|---|---|---|---|---|
| 0.59 | 0.33 | 0.30 | 0.27 | 0.29 | 0.23 |
| 0.75 | 0.23 | 0.20 | 0.20 | 0.10 | 0.06 |
| 1 | 0.95 | 0.63 | 0.18 | -0.13 | -0.15 |
| 1.29 | 0.04 | 0.18 | 0.23 | 0.37 | 0.29 |
| 1.55 | 0.16 | 0.14 | 0.15 | 0.18 | 0.25 |

Untracked, with the GBW held at 0.7, 1 and 1.4 times G whatever the RC and 65 degrees of phase margin, the same loop's worst mean costs over the span are 0.96, 0.23 and 0.10 dB (at RC 1, 0.59 and 1.55). At 12 MHz the amplifiers are fast enough that the loop also holds a fixed GBW in that spread.

Every figure of this section is from `make loop` (`hyaline-loop loop`), which took 17 minutes on 8 cores, and `hyaline-loop loop --table sizes/ctdsm.loop.toml` prints them.

A second simulation checks the model. `tests/test_amplifiers_spice.py` runs the built loop in ngspice from `tests/cases/loop_amplifiers.spice`, with each amplifier a transconductance into 1 pF and a buffer at G/rc, and drives both DACs from the decisions that the edge-timed simulator recorded. Over 64 periods the sampled comparator input agrees with the simulator's within 1% of its peak at RC 0.75 and 1.29 (it agreed within 1e-5), while the same deck with its amplifiers at 2 G/rc misses by 5.7%. `tests/test_loop_spice.py` holds the poles of the two-pole model against ngspice's `.pz` within 0.1%.

### Slew rate

The first integrator must slew at its largest output slope, which is the DAC current plus the input current over `c1` just after a DAC edge. When the second DAC current reverses, `v2` must first step by 2 I2 rz and then ramp, and the step must be slewed within half the time from the DAC edge to the next sample, leaving the other half to settle. The slopes are read with ideal amplifiers, so that the step shows as a step. Both limits are taken at every RC of the span at 3.6 V, where the DAC currents are largest. The tail currents follow the reference current, which goes as 1/R, so the slew rate at RC is the nominal one over RC, and each limit is referred to nominal RC by multiplying it by RC. The worst of each integrator is the limit that the bias must meet.

| RC | Slope of `v1` | Ramp of `v2` | rz step | Second limit at RC |
|---|---|---|---|---|
| 0.59 | 2.09 V/us | 2.93 V/us | 0.113 V | 4.78 V/us |
| 0.75 | 1.63 V/us | 1.88 V/us | 0.113 V | 3.72 V/us |
| 1 | 1.22 V/us | 1.15 V/us | 0.113 V | 3.00 V/us |
| 1.29 | 0.94 V/us | 0.84 V/us | 0.113 V | 2.69 V/us |
| 1.55 | 0.79 V/us | 0.68 V/us | 0.113 V | 2.52 V/us |

Referred to nominal RC, the first integrator needs 1.23 V/us (worst at RC 0.59) and the second 3.91 V/us (worst at RC 1.55, where the rz step, which does not move with RC, must be slewed by a bias that has fallen by 1.55).

The rz step is also run as a large-signal event at RC 0.59 and 1.55. Both amplifiers are single-pole at G/rc and slew at the larger of the two referred limits over rc through the tanh of their input pairs. The tanh's linear range is the slew rate over 2 pi GBW, and both go as 1/R, so the range is the same at every RC, as it is for input pairs at a fixed inversion level. Against the linear single-pole loop at the same GBW on the same 32 records, the step costs -0.39 dB (standard error 0.42) at RC 0.59 and -0.62 dB (0.43) at RC 1.55, both under 1 dB.

## Overload

At RC 0.59 and 2.7 V a -6 dBFS tone runs for 256 periods, then a 0 dBFS tone for 512 periods, then the -6 dBFS tone again, with both amplifiers at G/0.59 and the referred slew limit over 0.59. A record has recovered once both outputs stay within 5% of the largest excursions that the tone alone gave at that RC over the span's records. During the burst `v2` reaches the rail. The worst of eight records recovers in 7 periods.
