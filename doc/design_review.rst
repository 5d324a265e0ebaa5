Design review, second reading
=============================

Cases from a second reading of the plan and the specification that held. Each names where the answer stands.

Device noise is outside the SNDR row
-------------------------------------

The ``fft`` bench is a noiseless transient, so ``sndr_db`` holds quantisation noise, distortion and jitter only. A DAC current source with a gain of 8 to the virtual ground needs only about 20 uV rms of gate noise to use the whole in-band allowance at 65 dB. A ``.noise`` run of the first integrator with its resistor, DAC, bias and resonator divider, integrated over the band and referred to the input, must be added to the bench's noise. Pending as ``hyaline:build:bench_noise``.

The tone bin can put the harmonics out of band
-----------------------------------------------

With 4096 points at 4 MHz the band ends at bin 32, so a tone above bin 10 loses its third harmonic, and above bin 16 its second too. The modulator is single-ended, so the second harmonic is not cancelled. The ``fft`` bench must place the tone at an odd bin of at most 9 and refuse a higher one. Pending as ``hyaline:build:bench_fft``.

Phase margin of the second integrator and the follower
------------------------------------------------------

``rz`` in series with the second integrating capacitor and the capacitance on the second virtual ground add a pole inside the OTA loop. ``loop`` now measures the first integrator, the second integrator with ``rz`` and 0.3 pF on its virtual ground (a stand-in until ``ctdsm`` is extracted), and the ``vcm`` follower with its load, and prints the least margin as ``pm_deg``. On the schematic at tt and 2.7 V (``signoff sim signoff/ctdsm.toml loop --schematic --corner tt``) the second integrator had 75.2 degrees against 84.2 in the first, so the first alone overstated the margin.

The slew limit leaves out the rz step
-------------------------------------

When the second DAC current reverses, the second OTA must first step its output by 2 I rz and then ramp at I/C2, and both must end well before the comparator samples. A limit of 2 I/C2 alone misses the step. Pending as ``hyaline:build:row_slew``, with the rule in its reason.

CI time of the extracted modulator
----------------------------------

Scaled by device count from the 38-transistor run, one ``fft`` run of a 160-transistor modulator takes about 13 minutes before parasitics, which breaks the 60-minute CI budget on two cores, and on eight as well once parasitics double it. ``fft`` must be timed on the whole transistor-level schematic with estimated parasitics before ``ctdsm`` is laid out. Pending as ``hyaline:build:ci_time``.
