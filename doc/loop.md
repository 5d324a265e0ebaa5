# Loop model

The loop of `ctdsm` is a cascade of two inverting active-RC integrators with distributed feedback and a resonator. `r1` takes `vin` into the first virtual ground `vg1`, and `c1` integrates it onto `v1`. `r2` takes `v1` into `vg2`, and `rz` in series with `c2` integrates it onto `v2`. A divider from `v2` to `vcm` drives the non-inverting input of the first `ota`. The comparator samples `v2` against `vcm` on the rising clock edge, and the retiming latch starts the NRZ DAC pulse on the falling edge, so the pulse of decision n runs from n + alpha to n + beta periods, with alpha = 0.5 plus the retiming delay and beta = alpha + 1. A high decision sinks I1 from `vg1` and sources I2 into `vg2`. Both currents are fractions of vdd over a resistor of r1's kind, so full scale (FS = I1 r1) is `fs_ratio` times vdd and every voltage of the loop scales with the supply.

`rz` carries the direct path that compensates the half-period delay. The resonator needs the divider: both integrators invert, so a resistor from `v2` into `vg1` would close a positive loop (finding R1 of the design review).

The loop file `sizes/ctdsm.loop.toml` holds the loop at nominal RC and its figures. It is written by `make loop` (`hyaline-loop loop`), which takes about 5 minutes on 8 cores and is run only when the loop model changes. `hyaline-loop loop --table sizes/ctdsm.loop.toml` prints it without simulating, and `.ci/run` does so. The design parameter file copies the values from it for the benches.

| Value | Meaning |
|---|---|
| `fs_ratio` | FS over vdd, peak |
| `r1`, `c1`, `r2`, `c2`, `rz` | integrator parts at nominal RC |
| `divider`, `divider_ohm` | resonator divider ratio, from `v2` to `vcm`, and its total resistance |
| `dac1_ratio`, `dac2_ratio` | DAC currents over the full-scale current FS/r1 |
| `alpha`, `beta`, `retime` | pulse edges in periods after the sample, and the retiming delay they assume (2 ns) |

## Models

The loop's parts are an element list from which a modified nodal analysis gives the state-space form. Capacitor voltages are the states, and with a gain-bandwidth product each amplifier output is one more, dv/dt = 2 pi GBW (v+ - v-). Signs come from the element list, the same list that the tests write out as SPICE.

| Model | Method | Used for |
|---|---|---|
| DT model | impulse-invariant mapping of the CT loop for a rectangular pulse from alpha to beta, with the matrix exponential | the NTF match and the search |
| edge-timed simulator | exact integration from event to event (samples and pulse edges), the tone carried as two extra states; takes a list of edge times and a seed | every reported SQNR and excursion, the GBW sweep |
| DT error-mapping model | the same mapping split into the terms of the loop filter's partial-fraction expansion, each decision taken through coefficients that its jittered pulse edges set (Tables I and II of "Analysis of Clock-Jitter Effects in Continuous-Time Delta-Sigma Modulators Using Discrete-Time Models") | the jitter study, against the edge-timed simulator (the document Jitter study) |
| large-signal loop | fixed-step Runge-Kutta, 96 steps a period, each amplifier dv/dt = SR tanh(2 pi GBW (v+ - v-)/SR) and held at the rails | the rz step and the overload case |

Every SQNR is the mean of 32 coherent 4096-point records with a Hann window, tone at bin 7 (6.84 kHz) at -6 dBFS, noise from bin 2 to bin 32 (31.25 kHz) without the tone's three bins. The records differ by the tone's phase, drawn from a fixed seed, and the first 256 periods are dropped.

## Choice of the NTF

The NTF is that of a single-bit second-order loop with its zero pair in band and its poles from a second-order Butterworth high-pass, scaled to a given out-of-band gain. Its loop filter 1/NTF - 1 is matched by the CT loop at a chosen RC, with the third numerator term that the half-period delay brings set to zero by `rz`. The divider damps the resonator, so the z^-1 term of the denominator is matched rather than the pole angle.

The RC product moves from 0.59 to 1.55 of nominal in silicon (finding R18). Because `rz` times the DAC current does not move with RC while the integrators do, the loop changes shape across the span, and no single NTF serves the whole of it. The search therefore varies three things, the out-of-band gain, the zero frequency and the RC of the match, and keeps the loop whose largest shortfall against the targets of the span is least. It is a differential evolution with a fixed seed and a fixed count of generations, scored on 128 records of a seed of its own, so that the figures below come from records the search never saw. Afterwards `c1` is set so that the larger excursion of `v1` over the span is 0.85 V at 2.7 V, and the second integrator is scaled for the same on `v2`. That scaling leaves the decisions of the ideal loop unchanged.

The committed loop matches the NTF of out-of-band gain 1.64, zeros at 1.04 of the band edge, at RC 1.13. Its values and figures, from `make loop` on the loop file as committed:

| Value | Nominal RC |
|---|---|
| `r1`, `c1` | 100 kOhm, 15.36 pF |
| `r2`, `c2`, `rz` | 100 kOhm, 12.59 pF, 10.14 kOhm |
| `divider` | 0.01207 of 1 MOhm |
| `dac2_ratio` | 0.3475 |
| `fs_ratio` | 0.3 (0.81 V at 2.7 V) |

| RC | SQNR | Target | Peak of `v1` | Peak of `v2` |
|---|---|---|---|---|
| 0.59 | 65.42 dB | 65 dB | 0.856 V | 0.823 V |
| 0.75 | 69.22 dB | 70 dB | 0.505 V | 0.271 V |
| 1 | 71.55 dB | 72 dB | 0.327 V | 0.168 V |
| 1.29 | 68.44 dB | 70 dB | 0.269 V | 0.131 V |
| 1.55 | 65.02 dB | 65 dB | 0.244 V | 0.117 V |

The standard error of each mean is 0.3 to 0.4 dB. The peaks are excursions from `vcm` at 2.7 V, where the rail margin allows 1.05 V. They are read at every event, on both sides of each DAC edge, so the rz step is counted. Between events the ideal outputs are close to straight lines.

Every point is stable and keeps both outputs 0.3 V inside the rails at 2.7 V. Every point short of its target stands in `signoff/pending` as a `hyaline:study:loop_sqnr_*` row, and a test fails when the list and the loop file disagree. Three searches were run on the targets. None met all five.

| Attempt | Search records, generations | RC 0.59 | 0.75 | 1 | 1.29 | 1.55 |
|---|---|---|---|---|---|---|
| 1 | 32, 20 | 63.62 | 68.33 | 70.75 | 67.63 | 64.21 |
| 2 | 64, 30 | 65.23 | 68.35 | 71.31 | 68.11 | 64.72 |
| 3, committed | 128, 40 | 65.42 | 69.22 | 71.55 | 68.44 | 65.02 |

Each attempt is reported on the 32 records of the span's seed. A fourth search, which also scored every point with the pulse 4 ns later, gave 65.34, 68.50, 71.68, 68.14 and 65.24 dB.

The loop cannot meet all five targets because the direct path and the integrators scale apart by a factor of 2.6 across the span. A loop matched near nominal with a higher out-of-band gain gains at 1.29 and 1.55 and becomes unstable at 0.59, and one with a lower gain does the opposite.

## Resonator damping

The test of finding R1 holds the resonator poles within 2% of the imaginary axis. The poles of the committed loop sit 6.57% of their magnitude off it, from `.pz` in ngspice and from the eigenvalues alike. The reversed divider gives real poles, as finding R1 expects. The damping belongs to the topology. `v1` follows the divider's share of `v2` through the first `ota`, and the second integrator integrates it, which puts the poles about theta/(2 a1) off the axis, with theta the pole angle in radians a period and a1 = T/(r1 c1). Meeting 2% at the zero frequency the span needs would take a1 above about 0.53, several times what the 0.3 V rail margin allows at RC 0.59. The test stays in as a listed miss, `hyaline:study:resonator_damping`.

## Amplifier limits

The limits are taken at RC 0.59, where the loop is most sensitive, and the slew rates at 3.6 V, where the DAC currents are largest.

| Limit | Value | Meaning |
|---|---|---|
| GBW | 631 MHz | lowest GBW from which the SQNR cost stays under 1 dB |
| slew rate, first integrator | 1.8 V/us | largest slope of `v1` |
| slew rate, second integrator | 3.44 V/us | rz step of 0.076 V in half the time to the next sample, on a 2.21 V/us ramp |
| rz step cost | 0.51 dB, standard error 0.43 dB | slewing and tanh input pairs against the linear loop, below 1 dB |

The GBW limit is the lowest GBW of a grid of ten points a decade from 1 MHz to 1 GHz from which every higher point keeps the mean cost plus two standard errors under 1 dB. Each cost is a mean over 32 records, and the records of a chaotic loop scatter by about 2.4 dB at RC 0.59, so the costs are first fitted to fall as the GBW rises and a pooled cost carries the smaller error of its pool. The cost comes from the extra loop delay that a single-pole amplifier adds, about 1/(2 pi GBW), which the loop at RC 0.59 has little margin for. A GBW of 10, 20, 40 and 100 MHz costs 4.1, 2.4, 1.7 and 1.1 dB there, and a pulse 1 ns later costs about 1 dB. No `ota` of the current budget reaches 631 MHz, so the loop must take the amplifier's delay into its own coefficients. That is the pending row `hyaline:study:amplifier_gbw`. Each cost is taken record by record against the ideal loop on the same 32 records. The loop is chaotic, so the two records of a pair part after a few dozen periods and each cost still scatters by about 0.4 dB.

The first integrator must slew at its largest output slope, which is the DAC current plus the input current over `c1` just after a DAC edge. When the second DAC current reverses, `v2` must first step by 2 I2 rz and then ramp, and the step must be slewed within half the time from the DAC edge to the next sample, leaving the other half to settle. The rz step is also run as a large-signal event, with both amplifiers at the GBW limit and slewing at the larger of the two slew limits through the tanh of their input pairs, against the linear loop at the same GBW.

## Overload

At RC 0.59 and 2.7 V a -6 dBFS tone runs for 256 periods, then a 0 dBFS tone for 512 periods, then the -6 dBFS tone again, with both amplifiers at their limits. A record has recovered once both outputs stay within 5% of the largest excursions that the tone alone gave at that RC over the span's records. During the burst `v2` reaches the rail. The worst of eight records recovers in 23 periods.
