# Design review, second reading

These cases came from a second reading of the plan against the specification, after the review table's findings R1 to R12. Each case names the part of the design that answers it, or the row of `signoff/pending` that stands for it until that part is built.

## Device noise is outside the SNDR row

The `fft` bench is a noiseless transient, so `sndr_db` holds quantisation noise, distortion and jitter only. A DAC current source with a gain of 8 to the virtual ground needs only about 20 uV rms of gate noise to use the whole in-band allowance at 65 dB. A `.noise` run of the first integrator with its resistor, DAC, bias and resonator divider, integrated over the band and referred to the input, must therefore be added to the bench's noise. This is pending as `hyaline:build:bench_noise`.

## The tone bin can put the harmonics out of band

With 4096 points at 4 MHz the band ends at bin 32, so a tone above bin 10 loses its third harmonic, and a tone above bin 16 loses its second as well. The modulator is single-ended, so the second harmonic is not cancelled. The `fft` bench must place the tone at an odd bin of at most 9 and refuse a higher one. This is pending as `hyaline:build:bench_fft`.

## Phase margin of the second integrator and the follower

`rz` in series with the second integrating capacitor, together with the capacitance on the second virtual ground, adds a pole inside the OTA loop. `loop` measures the first integrator, the second integrator with `rz` and 0.3 pF on its virtual ground (held until `ctdsm` is extracted), and the `vcm` follower with its load, and prints the least margin as `pm_deg`. On the schematic at tt and 2.7 V (`signoff sim signoff/ctdsm.toml loop --schematic --corner tt`) the second integrator had 75.2 degrees against 84.2 in the first, so the first integrator alone overstated the margin.

## The slew limit leaves out the rz step

When the second DAC current reverses, the second OTA must first step its output by 2 I rz and then ramp at I/C2, and both must end well before the comparator samples. A limit of 2 I/C2 alone misses the step. This is pending as `hyaline:build:row_slew`, whose reason holds the rule.

## CI time of the extracted modulator

Scaled by device count from a 38-transistor run, one `fft` run of a 160-transistor modulator takes about 13 minutes before parasitics. That breaks the 60-minute CI budget on two cores, and on eight as well once parasitics double it. `fft` must be timed on the whole transistor-level schematic with estimated parasitics before `ctdsm` is laid out. This is pending as `hyaline:build:ci_time`.
