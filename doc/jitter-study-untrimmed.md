# Jitter study of the untrimmed loop

This is the jitter study of the loop derived over the untrimmed RC span, RC 0.59 to 1.55, as `make jitter` wrote it with seed 20261222 before the loop was derived again for the trimmed span. It is kept unchanged apart from this paragraph and its title, and is not regenerated: `make jitter` reads its figures and gives them beside the current loop's in the report Jitter study, section Beside the loop before.

The study compares two models of DAC clock jitter on four loops at nominal RC with ideal amplifiers: the ctdsm loop that the loop file derives for ideal amplifiers, the same circuit with both NTF zeros at DC, and Architectures A and B of Table III of "Analysis of Clock-Jitter Effects in Continuous-Time Delta-Sigma Modulators Using Discrete-Time Models". The DT model maps the jittered edges of each DAC pulse into coefficient errors on the terms of the loop filter's partial-fraction expansion, by the error-mapping terms of Tables I and II of that paper. The errors act on the DAC path only, and the input path is the exact sampled response to the tone. Table II's terms are exact in the edge errors and Table I's are first order in them. The edge-timed simulator of the loop model integrates the CT loop exactly from edge to edge. Both read one seeded list of edge errors at each point, and every loop draws the same list at a given point. A point misses when the two mean SNRs differ by more than 1 dB, or when its input error passes 0.001.

A flipped decision parts the two models' records for good, since the modulator is chaotic, so the SNR compares only their statistics. The input error compares the models themselves: both are driven open loop from the simulator's jitter-free decisions, with the same jittered edges, and it is the rms of the DT model's comparator input less the simulator's over the rms of the simulator's less its jitter-free input, the share of the jitter's effect on the comparator input that the DT model misses. Table II's terms leave only rounding, Table I's first-order terms a share of the order of the squared edge errors, and a term of the wrong sign or size a share of the order of one.

## Set-up

| Item | Value |
|---|---|
| NRZ pulse | ctdsm loops: 0.508 to 1.508 periods, the design's retimed pulse; A and B: 0.5 to 1.5 periods, the reference's NRZ pulse |
| RZ pulses | 0.25 to 0.75 periods; the CT coefficients are solved for each loop's NTF at these edges, with the DAC raised by one over the width |
| Input | tone at -6 dBFS in bin 7 |
| Records | 32 a point, each 4096 samples after 256 settling periods |
| SNR | Hann window, noise in bins 2 to 32 less the tone's three bins, mean of the records |
| Jitter | sigma/T of 1e-5, 3e-5, 1e-4, 3e-4, 1e-3, 3e-3, 1e-2 |

| Pulse shape | Edges |
|---|---|
| nrz | one edge train; each pulse starts at the edge that ended the previous one |
| rz | both edges drawn on their own |
| fixed_on | the falling edge a fixed on-time after its own rising edge |
| fixed_off | the rising edge a fixed off-time after the previous pulse's falling edge |

Independent jitter draws every edge error on its own, with standard deviation sigma. Accumulated jitter sums steps of sigma divided by the square root of the number of periods, the effective jitter of Section III.A, so the last edge of a record has the standard deviation sigma.

An NRZ pulse ends after the next sample. The DT model splits it there into two parts, each inside one period, and the sample itself carries no error. A loop given as a state-space model has its filter expanded for each part: the poles at s = 0 become Table I terms and the others Table II terms. A loop given as terms has them held against its state-space model's pulse response without jitter before the DT model runs (within 1e-6 of the largest sample over 64 periods).

The NRZ estimate adds e[n] = (v[n] - v[n-1]) dt[n] of "DAC reconstruction jitter derivation in CT delta-sigma modulators" to the simulator's jitter-free output, with dt[n] the error of the rising edge of pulse n. It models the NRZ pulse only and is printed beside the RZ shapes for comparison. The tonality index is that of Section IV of "A Study on the Effects of Accumulated and Independent Clock Jitter on Discrete-Time Delta-Sigma Modulators", with m = 10, taken on the simulator's output with a rectangular window and with DC and the tone's bin left out.

## Loops

Every loop is single-bit at OSR 64. The NTF is in powers of z^-1; A and B take a third-order Butterworth high-pass for their poles with an out-of-band gain of 1.5.

### ctdsm

The loop file's loop for ideal amplifiers. Its loop filter's poles are the resonator pair, so every term is of Table II, which is exact in the edge errors.

The CT coefficients are solved for the NTF at the design RC of 1.474, and run at nominal RC: numerator 1, -1.99751, 1; denominator 1, -1.42375, 0.556039; largest gain 1.342.

| Pulse shapes | Edges (periods) | Terms of the DT model | Given as |
|---|---|---|---|
| nrz | 0.508 to 1.508 | 0.508 to 1.000: 1 Table II pair; 0.000 to 0.508 a period later: 1 Table II pair | a state-space model, expanded |
| rz, fixed_on, fixed_off | 0.250 to 0.750 | 0.250 to 0.750: 1 Table II pair | a state-space model, expanded |

### ctdsm_dc

The ctdsm circuit with both NTF zeros at DC: the loop file's out-of-band gain, first integrator gain, second integrator scale and design RC, the divider at 0 and the CT coefficients solved again. Its double pole at z = 1 gives Table I terms of order 2 and 1.

The CT coefficients are solved for the NTF at the design RC of 1.474, and run at nominal RC: numerator 1, -2, 1; denominator 1, -1.42492, 0.556722; largest gain 1.342.

| Pulse shapes | Edges (periods) | Terms of the DT model | Given as |
|---|---|---|---|
| nrz | 0.508 to 1.508 | 0.508 to 1.000: Table I of orders 2 and 1; 0.000 to 0.508 a period later: Table I of orders 2 and 1 | a state-space model, expanded |
| rz, fixed_on, fixed_off | 0.250 to 0.750 | 0.250 to 0.750: Table I of orders 2 and 1 | a state-space model, expanded |

### architecture_a

Architecture A of Table III, H_A(s) = r1/s + r2/s^2 + r3/s^3 on the input less the DAC (x1' = e, x2' = x1, x3' = x2, comparator input r1 x1 + r2 x2 + r3 x3). Its three NTF zeros lie at DC, so its terms are Table I's of order 3, 2 and 1.

The CT coefficients are solved for the NTF: numerator 1, -3, 3, -1; denominator 1, -2.19958, 1.68934, -0.444412; largest gain 1.500.

| Pulse shapes | Edges (periods) | Terms of the DT model | Given as |
|---|---|---|---|
| nrz | 0.500 to 1.500 | 0.500 to 1.000: Table I of orders 3, 2 and 1; 0.000 to 0.500 a period later: Table I of orders 3, 2 and 1 | a state-space model, expanded |
| rz, fixed_on, fixed_off | 0.250 to 0.750 | 0.250 to 0.750: Table I of orders 3, 2 and 1 | terms of the NTF's loop filter, held against the state-space model |

Coefficients, in periods, with the DAC entering at one over the pulse width: NRZ: readout x1 0.798527, x2 0.267499, x3 0.0453413; direct DAC path -0.366771; RZ: readout x1 0.671862, x2 0.244829, x3 0.0453413; direct DAC path 0.

### architecture_b

Architecture B of Table III, H_B(s) = r1/s + (r21 s + r22)/(s^2 + sp^2) on the input less the DAC (x1' = e, x2' = e - sp x3, x3' = sp x2, comparator input r1 x1 + r21 x2 + r22/sp x3), with one NTF zero at DC and the pair at sp radians a period, sqrt(3/5) of the band edge. Its terms are Table I's of order 1 and a Table II pair.

The CT coefficients are solved for the NTF: numerator 1, -2.99855, 2.99855, -1; denominator 1, -2.19889, 1.68843, -0.444091; largest gain 1.500.

| Pulse shapes | Edges (periods) | Terms of the DT model | Given as |
|---|---|---|---|
| nrz | 0.500 to 1.500 | 0.500 to 1.000: Table I of order 1, 1 Table II pair; 0.000 to 0.500 a period later: Table I of order 1, 1 Table II pair | a state-space model, expanded |
| rz, fixed_on, fixed_off | 0.250 to 0.750 | 0.250 to 0.750: Table I of order 1, 1 Table II pair | terms of the NTF's loop filter, held against the state-space model |

Coefficients, in periods, with the DAC entering at one over the pulse width: NRZ: readout x1 31.4394, x2 -30.6416, x3 6.99534; direct DAC path -0.366586; RZ: readout x1 31.4394, x2 -30.7676, x3 6.41128; direct DAC path 0.

## Results

SNR in dB. The difference is the DT model's mean less the simulator's.

## ctdsm

### ctdsm, nrz, independent jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 70.53 | 70.53 | 70.58 | 0.00 | 1.6e-08 | 0.103 |
| 3e-5 | 70.27 | 70.27 | 70.61 | 0.00 | 5.1e-09 | 0.105 |
| 1e-4 | 71.12 | 71.12 | 70.42 | 0.00 | 1.5e-09 | 0.104 |
| 3e-4 | 69.35 | 69.35 | 69.28 | 0.00 | 4.7e-10 | 0.103 |
| 1e-3 | 64.66 | 64.66 | 64.77 | 0.00 | 1.5e-10 | 0.098 |
| 3e-3 | 56.58 | 56.58 | 56.07 | 0.00 | 5.1e-11 | 0.085 |
| 1e-2 | 45.95 | 45.95 | 46.05 | 0.00 | 1.4e-11 | 0.037 |

### ctdsm, nrz, accumulated jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 70.53 | 70.53 | 70.59 | 0.00 | 1.2e-06 | 0.104 |
| 3e-5 | 70.36 | 70.36 | 70.59 | 0.00 | 3.9e-07 | 0.104 |
| 1e-4 | 70.32 | 70.32 | 70.59 | 0.00 | 1.2e-07 | 0.104 |
| 3e-4 | 70.36 | 70.36 | 70.59 | 0.00 | 4.1e-08 | 0.103 |
| 1e-3 | 70.99 | 70.99 | 70.59 | 0.00 | 1.2e-08 | 0.104 |
| 3e-3 | 70.90 | 70.90 | 70.57 | 0.00 | 4.2e-09 | 0.108 |
| 1e-2 | 70.18 | 70.18 | 70.50 | 0.00 | 1.3e-09 | 0.104 |

### ctdsm, rz, independent jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 71.42 | 71.42 | 71.05 | 0.00 | 3.5e-09 | 0.122 |
| 3e-5 | 71.73 | 71.73 | 71.00 | 0.00 | 1.2e-09 | 0.120 |
| 1e-4 | 70.61 | 70.61 | 70.85 | 0.00 | 3.4e-10 | 0.121 |
| 3e-4 | 68.24 | 68.24 | 69.73 | 0.00 | 1.2e-10 | 0.119 |
| 1e-3 | 60.23 | 60.23 | 64.39 | 0.00 | 3.5e-11 | 0.107 |
| 3e-3 | 51.17 | 51.17 | 55.79 | 0.00 | 1.1e-11 | 0.073 |
| 1e-2 | 40.79 | 40.79 | 45.42 | 0.00 | 3.5e-12 | 0.026 |

### ctdsm, rz, accumulated jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 70.95 | 70.95 | 71.05 | 0.00 | 3.2e-09 | 0.120 |
| 3e-5 | 70.87 | 70.87 | 71.05 | 0.00 | 9.9e-10 | 0.122 |
| 1e-4 | 70.63 | 70.63 | 71.05 | 0.00 | 3.4e-10 | 0.118 |
| 3e-4 | 70.02 | 70.02 | 71.04 | 0.00 | 9.5e-11 | 0.121 |
| 1e-3 | 64.31 | 64.31 | 71.04 | 0.00 | 2.8e-11 | 0.113 |
| 3e-3 | 56.95 | 56.95 | 71.01 | 0.00 | 1.3e-11 | 0.091 |
| 1e-2 | 46.53 | 46.53 | 70.84 | 0.00 | 3.2e-12 | 0.033 |

### ctdsm, fixed_on, independent jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 71.10 | 71.10 | 71.05 | 0.00 | 1.1e-06 | 0.121 |
| 3e-5 | 71.09 | 71.09 | 71.00 | 0.00 | 3.6e-07 | 0.120 |
| 1e-4 | 71.53 | 71.53 | 70.85 | 0.00 | 1.0e-07 | 0.120 |
| 3e-4 | 71.20 | 71.20 | 69.73 | 0.00 | 3.6e-08 | 0.120 |
| 1e-3 | 70.87 | 70.87 | 64.39 | 0.00 | 1.0e-08 | 0.121 |
| 3e-3 | 70.88 | 70.88 | 55.79 | 0.00 | 3.4e-09 | 0.118 |
| 1e-2 | 70.74 | 70.74 | 45.42 | 0.00 | 1.1e-09 | 0.118 |

### ctdsm, fixed_on, accumulated jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 71.05 | 71.05 | 71.05 | 0.00 | 1.9e-06 | 0.120 |
| 3e-5 | 71.05 | 71.05 | 71.05 | 0.00 | 6.5e-07 | 0.120 |
| 1e-4 | 71.05 | 71.05 | 71.05 | 0.00 | 2.0e-07 | 0.119 |
| 3e-4 | 71.37 | 71.37 | 71.04 | 0.00 | 5.6e-08 | 0.118 |
| 1e-3 | 71.28 | 71.28 | 71.04 | 0.00 | 1.9e-08 | 0.120 |
| 3e-3 | 71.06 | 71.06 | 71.01 | 0.00 | 6.5e-09 | 0.120 |
| 1e-2 | 71.09 | 71.09 | 70.84 | 0.00 | 2.1e-09 | 0.119 |

### ctdsm, fixed_off, independent jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 71.01 | 71.01 | 71.04 | 0.00 | 2.9e-09 | 0.116 |
| 3e-5 | 70.92 | 70.92 | 71.04 | 0.00 | 1.1e-09 | 0.120 |
| 1e-4 | 70.66 | 70.66 | 70.98 | 0.00 | 3.1e-10 | 0.119 |
| 3e-4 | 67.14 | 67.14 | 69.57 | 0.00 | 9.8e-11 | 0.121 |
| 1e-3 | 59.20 | 59.20 | 64.04 | 0.00 | 2.9e-11 | 0.099 |
| 3e-3 | 49.78 | 49.78 | 55.81 | 0.00 | 9.8e-12 | 0.061 |
| 1e-2 | 39.45 | 39.45 | 45.25 | 0.00 | 3.0e-12 | 0.022 |

### ctdsm, fixed_off, accumulated jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 71.26 | 71.26 | 71.05 | 0.00 | 3.3e-07 | 0.121 |
| 3e-5 | 71.16 | 71.16 | 71.05 | 0.00 | 1.0e-07 | 0.119 |
| 1e-4 | 70.98 | 70.98 | 71.04 | 0.00 | 3.1e-08 | 0.118 |
| 3e-4 | 71.00 | 71.00 | 71.05 | 0.00 | 1.0e-08 | 0.118 |
| 1e-3 | 70.84 | 70.84 | 71.05 | 0.00 | 3.1e-09 | 0.119 |
| 3e-3 | 70.72 | 70.72 | 71.04 | 0.00 | 1.1e-09 | 0.118 |
| 1e-2 | 70.44 | 70.44 | 70.84 | 0.00 | 3.0e-10 | 0.118 |

### ctdsm: agreement and findings

The largest difference is 0.00 dB (nrz, independent jitter, sigma 1e-5 T), against the limit of 1 dB, and the largest input error 1.9e-06 (fixed_on, accumulated jitter, sigma 1e-5 T), against 0.001. None of the 56 points misses. The two models make the same decisions at every point. Every term of this loop is exact in the edge errors.

SNR lost by the simulator from the smallest to the largest jitter of the sweep, and the simulator's SNR at the largest:

| Pulse shape | Independent loss (dB) | Accumulated loss (dB) | Independent SNR at 1e-2 (dB) |
|---|---|---|---|
| nrz | 24.6 | 0.4 | 45.95 |
| rz | 30.6 | 24.4 | 40.79 |
| fixed_on | 0.4 | -0.0 | 70.74 |
| fixed_off | 31.6 | 0.8 | 39.45 |

- fixed-ON RZ is the least sensitive pulse under independent jitter; SNR lost from sigma 1e-5 to 1e-2 T, dB: nrz 24.6, rz 30.6, fixed_on 0.4, fixed_off 31.6
- NRZ less fixed-OFF RZ at sigma 1e-2 T, independent jitter: 6.5 dB (the reference reports about 6 dB)
- fixed-ON RZ is the least sensitive pulse under accumulated jitter; SNR lost from sigma 1e-5 to 1e-2 T, dB: nrz 0.4, rz 24.4, fixed_on -0.0, fixed_off 0.8

## ctdsm_dc

### ctdsm_dc, nrz, independent jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 67.14 | 67.14 | 67.13 | 0.00 | 4.1e-09 | 0.097 |
| 3e-5 | 66.92 | 66.92 | 67.13 | 0.00 | 1.1e-08 | 0.095 |
| 1e-4 | 66.97 | 66.98 | 67.08 | -0.01 | 4.6e-08 | 0.099 |
| 3e-4 | 66.65 | 66.65 | 66.83 | 0.00 | 1.1e-07 | 0.097 |
| 1e-3 | 63.57 | 63.47 | 63.28 | 0.10 | 3.7e-07 | 0.093 |
| 3e-3 | 56.00 | 55.95 | 56.23 | 0.05 | 1.4e-06 | 0.073 |
| 1e-2 | 45.84 | 46.11 | 46.29 | -0.27 | 3.1e-06 | 0.040 |

### ctdsm_dc, nrz, accumulated jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 67.14 | 67.14 | 67.13 | 0.00 | 7.3e-08 | 0.097 |
| 3e-5 | 67.45 | 67.45 | 67.13 | 0.00 | 2.7e-08 | 0.097 |
| 1e-4 | 67.19 | 67.19 | 67.13 | 0.00 | 4.4e-08 | 0.098 |
| 3e-4 | 67.11 | 67.11 | 67.13 | 0.00 | 1.6e-07 | 0.096 |
| 1e-3 | 66.78 | 66.78 | 67.13 | 0.00 | 4.4e-07 | 0.098 |
| 3e-3 | 66.99 | 66.99 | 67.14 | 0.00 | 1.2e-06 | 0.094 |
| 1e-2 | 67.55 | 67.55 | 67.08 | 0.00 | 5.9e-06 | 0.096 |

### ctdsm_dc, rz, independent jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 67.30 | 67.30 | 67.58 | 0.00 | 4.0e-09 | 0.115 |
| 3e-5 | 67.50 | 67.50 | 67.57 | 0.00 | 1.2e-08 | 0.117 |
| 1e-4 | 67.60 | 67.60 | 67.50 | 0.00 | 3.8e-08 | 0.117 |
| 3e-4 | 65.47 | 65.47 | 66.93 | 0.00 | 1.2e-07 | 0.116 |
| 1e-3 | 59.90 | 59.85 | 63.57 | 0.05 | 3.7e-07 | 0.102 |
| 3e-3 | 51.41 | 51.31 | 55.87 | 0.11 | 1.3e-06 | 0.071 |
| 1e-2 | 40.96 | 40.58 | 45.67 | 0.38 | 3.8e-06 | 0.022 |

### ctdsm_dc, rz, accumulated jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 67.22 | 67.22 | 67.59 | 0.00 | 3.6e-09 | 0.116 |
| 3e-5 | 67.59 | 67.59 | 67.59 | 0.00 | 1.1e-08 | 0.118 |
| 1e-4 | 67.52 | 67.52 | 67.59 | 0.00 | 4.9e-08 | 0.116 |
| 3e-4 | 67.15 | 67.15 | 67.59 | -0.00 | 1.9e-07 | 0.115 |
| 1e-3 | 63.21 | 63.21 | 67.58 | 0.00 | 4.6e-07 | 0.110 |
| 3e-3 | 56.67 | 56.67 | 67.58 | -0.00 | 1.3e-06 | 0.090 |
| 1e-2 | 46.50 | 46.51 | 67.50 | -0.01 | 4.6e-06 | 0.032 |

### ctdsm_dc, fixed_on, independent jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 67.59 | 67.59 | 67.58 | 0.00 | 2.3e-06 | 0.116 |
| 3e-5 | 67.55 | 67.55 | 67.57 | 0.00 | 7.6e-07 | 0.116 |
| 1e-4 | 67.63 | 67.63 | 67.50 | 0.00 | 2.3e-07 | 0.116 |
| 3e-4 | 67.61 | 67.61 | 66.93 | 0.00 | 6.8e-08 | 0.117 |
| 1e-3 | 67.64 | 67.64 | 63.57 | 0.00 | 2.4e-08 | 0.115 |
| 3e-3 | 67.57 | 67.57 | 55.87 | 0.00 | 6.8e-09 | 0.116 |
| 1e-2 | 67.47 | 67.47 | 45.67 | 0.00 | 1.9e-09 | 0.115 |

### ctdsm_dc, fixed_on, accumulated jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 67.59 | 67.59 | 67.59 | 0.00 | 2.9e-06 | 0.116 |
| 3e-5 | 67.57 | 67.57 | 67.59 | 0.00 | 9.4e-07 | 0.116 |
| 1e-4 | 67.62 | 67.62 | 67.59 | 0.00 | 3.1e-07 | 0.116 |
| 3e-4 | 67.48 | 67.48 | 67.59 | 0.00 | 9.5e-08 | 0.116 |
| 1e-3 | 67.51 | 67.51 | 67.58 | 0.00 | 3.0e-08 | 0.117 |
| 3e-3 | 67.86 | 67.86 | 67.58 | 0.00 | 9.3e-09 | 0.116 |
| 1e-2 | 67.74 | 67.74 | 67.50 | 0.00 | 3.1e-09 | 0.116 |

### ctdsm_dc, fixed_off, independent jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 67.32 | 67.32 | 67.58 | 0.00 | 4.5e-09 | 0.117 |
| 3e-5 | 67.31 | 67.31 | 67.59 | 0.00 | 8.8e-09 | 0.117 |
| 1e-4 | 66.36 | 66.36 | 67.50 | 0.00 | 3.8e-08 | 0.114 |
| 3e-4 | 65.25 | 65.25 | 66.93 | 0.00 | 1.4e-07 | 0.111 |
| 1e-3 | 58.64 | 58.66 | 63.16 | -0.01 | 4.9e-07 | 0.097 |
| 3e-3 | 50.24 | 50.09 | 55.86 | 0.14 | 1.4e-06 | 0.060 |
| 1e-2 | 39.44 | 39.17 | 45.14 | 0.27 | 3.9e-06 | 0.020 |

### ctdsm_dc, fixed_off, accumulated jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 67.49 | 67.49 | 67.59 | 0.00 | 3.6e-08 | 0.117 |
| 3e-5 | 67.58 | 67.58 | 67.59 | 0.00 | 1.2e-08 | 0.116 |
| 1e-4 | 67.46 | 67.46 | 67.59 | 0.00 | 3.0e-08 | 0.115 |
| 3e-4 | 67.75 | 67.75 | 67.58 | 0.00 | 6.7e-08 | 0.116 |
| 1e-3 | 67.86 | 67.86 | 67.58 | 0.00 | 3.6e-07 | 0.117 |
| 3e-3 | 67.88 | 67.88 | 67.57 | 0.00 | 7.6e-07 | 0.116 |
| 1e-2 | 67.26 | 67.26 | 67.45 | 0.00 | 2.5e-06 | 0.115 |

### ctdsm_dc: agreement and findings

The largest difference is 0.38 dB (rz, independent jitter, sigma 1e-2 T), against the limit of 1 dB, and the largest input error 5.9e-06 (nrz, accumulated jitter, sigma 1e-2 T), against 0.001. None of the 56 points misses. The two models first make a decision otherwise at sigma 1e-4 T, and at most 27.1% of the settled decisions of any point differ.

SNR lost by the simulator from the smallest to the largest jitter of the sweep, and the simulator's SNR at the largest:

| Pulse shape | Independent loss (dB) | Accumulated loss (dB) | Independent SNR at 1e-2 (dB) |
|---|---|---|---|
| nrz | 21.0 | -0.4 | 46.11 |
| rz | 26.7 | 20.7 | 40.58 |
| fixed_on | 0.1 | -0.2 | 67.47 |
| fixed_off | 28.2 | 0.2 | 39.17 |

- fixed-ON RZ is the least sensitive pulse under independent jitter; SNR lost from sigma 1e-5 to 1e-2 T, dB: nrz 21.0, rz 26.7, fixed_on 0.1, fixed_off 28.2
- NRZ less fixed-OFF RZ at sigma 1e-2 T, independent jitter: 6.9 dB (the reference reports about 6 dB)
- fixed-ON RZ is not (least: nrz) the least sensitive pulse under accumulated jitter; SNR lost from sigma 1e-5 to 1e-2 T, dB: nrz -0.4, rz 20.7, fixed_on -0.2, fixed_off 0.2

## architecture_a

### architecture_a, nrz, independent jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 79.88 | 79.88 | 80.50 | 0.00 | 6.1e-09 | 0.082 |
| 3e-5 | 80.00 | 79.95 | 80.43 | 0.05 | 1.5e-08 | 0.079 |
| 1e-4 | 78.64 | 78.62 | 79.18 | 0.02 | 6.2e-08 | 0.080 |
| 3e-4 | 74.48 | 74.41 | 75.08 | 0.07 | 1.5e-07 | 0.078 |
| 1e-3 | 65.52 | 65.46 | 65.30 | 0.06 | 6.6e-07 | 0.079 |
| 3e-3 | 56.35 | 56.19 | 56.33 | 0.15 | 1.9e-06 | 0.065 |
| 1e-2 | 45.49 | 46.03 | 46.15 | -0.55 | 5.0e-06 | 0.026 |

### architecture_a, nrz, accumulated jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 80.77 | 80.77 | 80.53 | 0.00 | 1.1e-07 | 0.078 |
| 3e-5 | 80.66 | 80.66 | 80.53 | 0.00 | 2.9e-08 | 0.079 |
| 1e-4 | 81.04 | 81.04 | 80.52 | 0.00 | 3.1e-08 | 0.078 |
| 3e-4 | 80.52 | 80.52 | 80.52 | 0.00 | 1.6e-07 | 0.082 |
| 1e-3 | 80.19 | 80.19 | 80.53 | -0.00 | 2.5e-07 | 0.080 |
| 3e-3 | 80.41 | 80.41 | 80.41 | 0.00 | 1.0e-06 | 0.079 |
| 1e-2 | 79.35 | 79.65 | 79.45 | -0.30 | 1.9e-06 | 0.081 |

### architecture_a, rz, independent jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 80.54 | 80.54 | 80.33 | 0.00 | 4.7e-09 | 0.080 |
| 3e-5 | 79.90 | 79.90 | 80.14 | 0.00 | 1.3e-08 | 0.079 |
| 1e-4 | 77.48 | 77.59 | 79.16 | -0.11 | 6.0e-08 | 0.081 |
| 3e-4 | 70.44 | 70.47 | 74.54 | -0.03 | 1.3e-07 | 0.080 |
| 1e-3 | 60.59 | 60.61 | 65.76 | -0.02 | 4.3e-07 | 0.075 |
| 3e-3 | 51.21 | 51.40 | 56.17 | -0.19 | 1.5e-06 | 0.051 |
| 1e-2 | 40.54 | 40.56 | 45.65 | -0.02 | 4.6e-06 | 0.018 |

### architecture_a, rz, accumulated jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 80.24 | 80.24 | 80.33 | 0.00 | 2.6e-09 | 0.080 |
| 3e-5 | 79.73 | 79.73 | 80.33 | 0.00 | 9.1e-09 | 0.083 |
| 1e-4 | 79.16 | 79.16 | 80.33 | -0.00 | 4.6e-08 | 0.081 |
| 3e-4 | 74.90 | 74.90 | 80.32 | -0.01 | 1.3e-07 | 0.079 |
| 1e-3 | 65.46 | 65.49 | 80.33 | -0.03 | 3.4e-07 | 0.077 |
| 3e-3 | 57.14 | 57.14 | 80.19 | -0.00 | 1.0e-06 | 0.061 |
| 1e-2 | 46.54 | 46.54 | 79.28 | -0.00 | 3.0e-06 | 0.022 |

### architecture_a, fixed_on, independent jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 80.83 | 80.83 | 80.33 | 0.00 | 5.9e-06 | 0.080 |
| 3e-5 | 80.07 | 80.07 | 80.14 | 0.00 | 2.2e-06 | 0.080 |
| 1e-4 | 80.15 | 80.15 | 79.16 | 0.00 | 5.8e-07 | 0.080 |
| 3e-4 | 80.50 | 80.50 | 74.54 | 0.00 | 2.0e-07 | 0.082 |
| 1e-3 | 80.59 | 80.59 | 65.76 | 0.00 | 5.4e-07 | 0.081 |
| 3e-3 | 79.60 | 79.58 | 56.17 | 0.02 | 1.5e-06 | 0.081 |
| 1e-2 | 77.34 | 77.62 | 45.65 | -0.27 | 4.3e-06 | 0.081 |

### architecture_a, fixed_on, accumulated jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 80.14 | 80.14 | 80.33 | 0.00 | 1.1e-05 | 0.079 |
| 3e-5 | 80.49 | 80.49 | 80.33 | 0.00 | 3.4e-06 | 0.079 |
| 1e-4 | 80.01 | 80.01 | 80.33 | 0.00 | 1.1e-06 | 0.078 |
| 3e-4 | 80.54 | 80.54 | 80.32 | 0.00 | 5.0e-07 | 0.078 |
| 1e-3 | 80.31 | 80.31 | 80.33 | 0.00 | 4.4e-07 | 0.078 |
| 3e-3 | 80.03 | 80.03 | 80.19 | 0.00 | 1.3e-06 | 0.079 |
| 1e-2 | 80.34 | 80.33 | 79.28 | 0.01 | 4.1e-06 | 0.080 |

### architecture_a, fixed_off, independent jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 80.29 | 80.29 | 80.31 | 0.00 | 3.5e-09 | 0.082 |
| 3e-5 | 79.69 | 79.69 | 80.28 | 0.00 | 1.3e-08 | 0.078 |
| 1e-4 | 76.63 | 76.65 | 79.33 | -0.03 | 5.1e-08 | 0.082 |
| 3e-4 | 69.61 | 69.49 | 74.40 | 0.11 | 1.4e-07 | 0.079 |
| 1e-3 | 59.57 | 59.44 | 65.47 | 0.12 | 4.4e-07 | 0.075 |
| 3e-3 | 50.26 | 50.21 | 56.18 | 0.05 | 1.1e-06 | 0.042 |
| 1e-2 | 39.33 | 39.89 | 45.88 | -0.56 | 3.6e-06 | 0.017 |

### architecture_a, fixed_off, accumulated jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 80.28 | 80.28 | 80.33 | 0.00 | 1.1e-07 | 0.078 |
| 3e-5 | 79.99 | 79.99 | 80.33 | 0.00 | 4.8e-08 | 0.079 |
| 1e-4 | 80.27 | 80.27 | 80.33 | 0.00 | 4.0e-08 | 0.081 |
| 3e-4 | 80.63 | 80.66 | 80.33 | -0.03 | 1.2e-07 | 0.079 |
| 1e-3 | 80.25 | 80.25 | 80.31 | 0.00 | 3.9e-07 | 0.080 |
| 3e-3 | 79.77 | 79.73 | 80.21 | 0.04 | 7.5e-07 | 0.079 |
| 1e-2 | 77.71 | 77.53 | 79.25 | 0.18 | 4.2e-06 | 0.080 |

### architecture_a: agreement and findings

The largest difference is 0.56 dB (fixed_off, independent jitter, sigma 1e-2 T), against the limit of 1 dB, and the largest input error 1.1e-05 (fixed_on, accumulated jitter, sigma 1e-5 T), against 0.001. None of the 56 points misses. The two models first make a decision otherwise at sigma 3e-5 T, and at most 40.3% of the settled decisions of any point differ.

SNR lost by the simulator from the smallest to the largest jitter of the sweep, and the simulator's SNR at the largest:

| Pulse shape | Independent loss (dB) | Accumulated loss (dB) | Independent SNR at 1e-2 (dB) |
|---|---|---|---|
| nrz | 33.9 | 1.1 | 46.03 |
| rz | 40.0 | 33.7 | 40.56 |
| fixed_on | 3.2 | -0.2 | 77.62 |
| fixed_off | 40.4 | 2.8 | 39.89 |

- fixed-ON RZ is the least sensitive pulse under independent jitter; SNR lost from sigma 1e-5 to 1e-2 T, dB: nrz 33.9, rz 40.0, fixed_on 3.2, fixed_off 40.4
- NRZ less fixed-OFF RZ at sigma 1e-2 T, independent jitter: 6.1 dB (the reference reports about 6 dB)
- fixed-ON RZ is the least sensitive pulse under accumulated jitter; SNR lost from sigma 1e-5 to 1e-2 T, dB: nrz 1.1, rz 33.7, fixed_on -0.2, fixed_off 2.8

## architecture_b

### architecture_b, nrz, independent jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 87.89 | 87.89 | 88.44 | 0.00 | 1.0e-08 | 0.081 |
| 3e-5 | 87.86 | 87.86 | 87.72 | 0.00 | 1.4e-09 | 0.081 |
| 1e-4 | 83.55 | 83.55 | 83.97 | 0.00 | 1.1e-10 | 0.080 |
| 3e-4 | 75.93 | 75.93 | 76.27 | 0.00 | 4.0e-11 | 0.080 |
| 1e-3 | 65.65 | 65.65 | 65.66 | 0.00 | 1.1e-11 | 0.075 |
| 3e-3 | 56.40 | 56.40 | 56.30 | 0.00 | 4.0e-12 | 0.067 |
| 1e-2 | 45.84 | 45.84 | 45.81 | 0.00 | 1.1e-12 | 0.026 |

### architecture_b, nrz, accumulated jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 88.21 | 88.21 | 88.52 | 0.00 | 1.1e-06 | 0.082 |
| 3e-5 | 88.27 | 88.27 | 88.52 | 0.00 | 3.9e-07 | 0.081 |
| 1e-4 | 88.22 | 88.22 | 88.52 | 0.00 | 5.8e-08 | 0.081 |
| 3e-4 | 88.86 | 88.86 | 88.51 | 0.00 | 9.7e-09 | 0.081 |
| 1e-3 | 88.68 | 88.68 | 88.45 | 0.00 | 1.4e-09 | 0.082 |
| 3e-3 | 88.12 | 88.12 | 87.91 | 0.00 | 3.7e-10 | 0.079 |
| 1e-2 | 83.97 | 83.97 | 84.08 | 0.00 | 1.2e-10 | 0.083 |

### architecture_b, rz, independent jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 87.90 | 87.90 | 88.59 | 0.00 | 4.7e-08 | 0.081 |
| 3e-5 | 86.30 | 86.30 | 87.61 | 0.00 | 1.3e-08 | 0.082 |
| 1e-4 | 80.31 | 80.31 | 84.19 | 0.00 | 4.9e-09 | 0.080 |
| 3e-4 | 71.23 | 71.23 | 76.05 | 0.00 | 1.5e-09 | 0.082 |
| 1e-3 | 60.62 | 60.62 | 65.33 | 0.00 | 5.0e-10 | 0.072 |
| 3e-3 | 51.53 | 51.53 | 56.29 | 0.00 | 1.4e-10 | 0.047 |
| 1e-2 | 40.62 | 40.62 | 45.72 | 0.00 | 3.7e-11 | 0.019 |

### architecture_b, rz, accumulated jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 88.06 | 88.06 | 88.66 | 0.00 | 7.6e-08 | 0.082 |
| 3e-5 | 87.82 | 87.82 | 88.66 | 0.00 | 2.3e-08 | 0.079 |
| 1e-4 | 84.18 | 84.18 | 88.65 | 0.00 | 8.0e-09 | 0.081 |
| 3e-4 | 76.15 | 76.15 | 88.66 | 0.00 | 2.6e-09 | 0.079 |
| 1e-3 | 65.63 | 65.63 | 88.54 | 0.00 | 7.1e-10 | 0.078 |
| 3e-3 | 57.18 | 57.18 | 87.89 | 0.00 | 2.8e-10 | 0.062 |
| 1e-2 | 46.53 | 46.53 | 84.09 | 0.00 | 7.9e-11 | 0.022 |

### architecture_b, fixed_on, independent jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 88.71 | 88.71 | 88.59 | 0.00 | 6.4e-06 | 0.079 |
| 3e-5 | 88.56 | 88.56 | 87.61 | 0.00 | 2.0e-06 | 0.079 |
| 1e-4 | 88.04 | 88.04 | 84.19 | 0.00 | 5.5e-07 | 0.079 |
| 3e-4 | 88.98 | 88.98 | 76.05 | 0.00 | 2.1e-07 | 0.082 |
| 1e-3 | 88.19 | 88.19 | 65.33 | 0.00 | 6.3e-08 | 0.082 |
| 3e-3 | 86.22 | 86.22 | 56.29 | 0.00 | 2.0e-08 | 0.080 |
| 1e-2 | 79.77 | 79.77 | 45.72 | 0.00 | 6.1e-09 | 0.081 |

### architecture_b, fixed_on, accumulated jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 88.66 | 88.66 | 88.66 | 0.00 | 2.3e-05 | 0.078 |
| 3e-5 | 88.70 | 88.70 | 88.66 | 0.00 | 8.0e-06 | 0.080 |
| 1e-4 | 88.50 | 88.50 | 88.65 | 0.00 | 2.5e-06 | 0.079 |
| 3e-4 | 88.68 | 88.68 | 88.66 | 0.00 | 7.0e-07 | 0.080 |
| 1e-3 | 88.34 | 88.34 | 88.54 | 0.00 | 2.3e-07 | 0.081 |
| 3e-3 | 87.88 | 87.88 | 87.89 | 0.00 | 7.5e-08 | 0.080 |
| 1e-2 | 87.16 | 87.16 | 84.09 | 0.00 | 2.3e-08 | 0.080 |

### architecture_b, fixed_off, independent jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 88.07 | 88.07 | 88.68 | 0.00 | 4.4e-08 | 0.081 |
| 3e-5 | 86.01 | 86.01 | 87.96 | 0.00 | 1.2e-08 | 0.081 |
| 1e-4 | 78.95 | 78.95 | 83.61 | 0.00 | 4.2e-09 | 0.080 |
| 3e-4 | 70.21 | 70.21 | 76.00 | 0.00 | 1.3e-09 | 0.078 |
| 1e-3 | 59.50 | 59.50 | 65.61 | 0.00 | 3.7e-10 | 0.071 |
| 3e-3 | 50.05 | 50.05 | 56.44 | 0.00 | 1.3e-10 | 0.049 |
| 1e-2 | 39.50 | 39.50 | 45.78 | 0.00 | 3.6e-11 | 0.018 |

### architecture_b, fixed_off, accumulated jitter

| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |
|---|---|---|---|---|---|---|
| 1e-5 | 88.65 | 88.65 | 88.66 | 0.00 | 4.2e-06 | 0.078 |
| 3e-5 | 88.39 | 88.39 | 88.66 | 0.00 | 1.4e-06 | 0.080 |
| 1e-4 | 88.22 | 88.22 | 88.66 | 0.00 | 3.7e-07 | 0.080 |
| 3e-4 | 88.30 | 88.30 | 88.64 | 0.00 | 1.6e-07 | 0.082 |
| 1e-3 | 87.96 | 87.96 | 88.59 | 0.00 | 4.6e-08 | 0.081 |
| 3e-3 | 86.59 | 86.59 | 87.79 | 0.00 | 1.7e-08 | 0.080 |
| 1e-2 | 79.75 | 79.75 | 84.14 | 0.00 | 4.6e-09 | 0.080 |

### architecture_b: agreement and findings

The largest difference is 0.00 dB (nrz, independent jitter, sigma 1e-5 T), against the limit of 1 dB, and the largest input error 2.3e-05 (fixed_on, accumulated jitter, sigma 1e-5 T), against 0.001. None of the 56 points misses. The two models make the same decisions at every point. Every term of this loop is exact in the edge errors.

SNR lost by the simulator from the smallest to the largest jitter of the sweep, and the simulator's SNR at the largest:

| Pulse shape | Independent loss (dB) | Accumulated loss (dB) | Independent SNR at 1e-2 (dB) |
|---|---|---|---|
| nrz | 42.0 | 4.2 | 45.84 |
| rz | 47.3 | 41.5 | 40.62 |
| fixed_on | 8.9 | 1.5 | 79.77 |
| fixed_off | 48.6 | 8.9 | 39.50 |

- fixed-ON RZ is the least sensitive pulse under independent jitter; SNR lost from sigma 1e-5 to 1e-2 T, dB: nrz 42.0, rz 47.3, fixed_on 8.9, fixed_off 48.6
- NRZ less fixed-OFF RZ at sigma 1e-2 T, independent jitter: 6.3 dB (the reference reports about 6 dB)
- fixed-ON RZ is the least sensitive pulse under accumulated jitter; SNR lost from sigma 1e-5 to 1e-2 T, dB: nrz 4.2, rz 41.5, fixed_on 1.5, fixed_off 8.9

## Summary

| Loop | Largest difference, dB (shape, kind, sigma/T) | Largest input error | First miss at sigma/T | Decisions first differ at sigma/T | Fixed-ON RZ least sensitive, independent jitter | NRZ less fixed-OFF RZ at 1e-2, independent (dB) |
|---|---|---|---|---|---|---|
| ctdsm | 0.00 (nrz, independent, 1e-5) | 1.9e-06 | none | none | yes | 6.5 |
| ctdsm_dc | 0.38 (rz, independent, 1e-2) | 5.9e-06 | none | 1e-4 | yes | 6.9 |
| architecture_a | 0.56 (fixed_off, independent, 1e-2) | 1.1e-05 | none | 3e-5 | yes | 6.1 |
| architecture_b | 0.00 (nrz, independent, 1e-5) | 2.3e-05 | none | none | yes | 6.3 |

None of the 224 points misses.
