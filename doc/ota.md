# ota

`ota` is the amplifier of both integrators and of the `vcm` follower. It is a two-stage class-AB OTA after the rail-to-rail cell of Hogervorst and Huijsing: a complementary input pair, a folded-cascode summing stage, a floating class-AB control that sets the output quiescent current, and a Miller capacitor from each output gate path to the output. All devices are thick-oxide `nfet_g5v0d10v5` and `pfet_g5v0d10v5`. The schematic is `xschem/ota.sch`, the sizes are `sizes/ota.toml`, and `make` turns both into `build/netlist/ota.spice`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `inp`, `inm` | input | non-inverting and inverting inputs |
| `out` | output | class-AB output |
| `ibias` | input | bias current, sunk from the cell by a sink of `bias` (3.454 uA at tt and 2.7 V, the document bias, section Sign-off figures); the sizes file's `ibias_ua` is 3.5232 uA |
| `vdd` | supply | bias, input and summing stages |
| `vddo` | supply | source and well of the output PMOS `mpo` only |
| `vss` | supply | ground and substrate |

## Circuit

The bias current enters the PMOS diode `mb0`. PMOS mirrors feed the NMOS bias diode `mb4`, the two cascode bias diodes (`mc1` for the PMOS cascodes, `mc2` for the NMOS cascodes), the class-AB stacks and the PMOS tail `mp3`. The NMOS tail `mn3` mirrors `mb4`.

The NMOS pair `mn1`/`mn2` folds into the PMOS summing sources `mp4`/`mp5`, and the PMOS pair `mp1`/`mp2` folds into the NMOS mirror `mn4`/`mn5`. Cascodes `mp6`, `mp7`, `mn6` and `mn7` lead to the two high-impedance nodes `gp` and `gn`, which drive the output PMOS `mpo` and NMOS `mno`. Between the two summing branches, the floating current source `mp8`/`mn8` biases the mirror branch and the class-AB control `mp9`/`mn9` joins `gp` to `gn`. The gates of the control pair are set by the stacks `md1`/`md2` and `md3`/`md4`, so the output current follows a translinear loop through `md3`, `md4`, `mn9` and `mno` (and its PMOS twin).

The Miller capacitors `cmp` and `cmn` (20 um by 20 um MiM, 0.80 pF each at typical capacitance) run from the output to the cascode sources `fp2` and `fn2` rather than to the output gates. This keeps the right-half-plane zero out of the band of interest.

PMOS threshold on this device is high (about 1.2 V at gm/ID of 10, tt; 1.36 V at ss and -40 C), so every PMOS stacked above another has its own n-well tied to its source: `mp1`/`mp2` (`tailp`), `md2` (`pd1`), `mp8` (`x1`), `mp9` (`gp`) and `mpo` (`vddo`).

## Hand calculation

The first sizes were a hand calculation on gm/ID, made before the device tables and the optimiser existed. The optimiser's sizes have since replaced them (see the document Optimiser), and this section and the table below describe the hand-sized design. The input pairs run in weak to moderate inversion (gm/ID near 17) at 1 um length for gm per current and offset, the mirrors and tails at 4 um for output resistance and matching, and the class-AB stacks at 2 um. The operating point below is ngspice on the schematic netlist at tt, 27 C, 2.7 V, output at `vdd/2`, and the hand figures beside it are worked from it. The `loop` and `swing` figures are from `signoff sim signoff/ctdsm.toml loop --schematic --corner tt` and its `swing` counterpart, with the bench loads below.

| Quantity | Hand | Schematic, tt, 2.7 V |
|---|---|---|
| input pair currents | 2 uA each side | mn1 2.07 uA, mp1 1.94 uA |
| input gm, both pairs | 2 x 16.6 uA/V x 2 uA = 66 uA/V | 37.7 + 32.2 = 69.9 uA/V |
| GBW, gm / (2 pi (cmp + cmn)) | 69.9 uA/V / (2 pi 1.60 pF) = 6.95 MHz | 6.80 MHz (`loop`, first integrator) |
| output quiescent current, translinear loop in strong inversion | 15.2 uA | 13.8 uA (`iq`) |
| DC gain, 0.3 V from a rail | above 100 dB | 106.3 and 111.0 dB (`swing`) |

The translinear estimate sets the gate-source sums of `md3` (W/L 2) and `md4` (W/L 4), which carry 1.97 uA, equal to those of `mn9` (W/L 3, 1.41 uA) and `mno` (W/L 15): sqrt(1.97/2) + sqrt(1.97/4) = sqrt(1.41/3) + sqrt(I/15), which gives I = 15.2 uA. Body effect raises the threshold of `md4`, whose source sits on `md3`, so the simulated current is lower.

## Sign-off figures

The extracted cell, from `signoff run signoff/ctdsm.toml` on the optimiser's sizes with the bench loads below, over the seven corners of the specification at 2.7 V and 3.6 V, every corner biased at the sizes file's 3.095 uA. The worst value and where it fell are given.

| Row | Limit | Worst | Where |
|---|---|---|---|
| `ota_gain_low` | at least 60 dB | 75.8 dB | ff_hot, 2.7 V |
| `ota_gain_high` | at least 60 dB | 75.7 dB | ss_hot, 2.7 V |
| `ota_pm` | at least 55 deg | 64.5 deg | ff_cold, 3.6 V |
| `iq_mc` | at least 0.95 | 1 (every sample of 40 at every corner) | all |
| `swing_low` | at most 0.3 V | 0.133 V | ff_hot, 3.6 V |

The layout is 11266 um2 with 621.2 fF of extracted wiring capacitance. DRC (KLayout deck and Magic full rules), LVS and extraction are clean. The hand-sized design gave 98.4 and 101.7 dB, 70.5 degrees and 0.05 V in the same rows, on 12189 um2.

## Bench loads

The benches load `ota` with the loop of `ctdsm` at nominal RC. The build copies the loop from the loop file `sizes/ctdsm.loop.toml` into the design parameter file, and the benches read it there by the names below.

| Bench | Use | Load |
|---|---|---|
| `loop` | first integrator | `r1_ohm` from `vcm` into the virtual ground, `c1_f` from the output to it, `r2_ohm` to `vcm` and 1 pF on the output |
| `loop` | second integrator | `r2_ohm` into the virtual ground, `rz_ohm` in series with `c2_f` from the output to it, 0.3 pF on the virtual ground, `divider_ohm` to `vcm` and 0.2 pF on the output |
| `loop` | `vcm` follower | `divider_ohm` and 2 pF |
| `swing` | first integrator | `r2_ohm` to `vcm` and the first DAC's full-scale current toward the nearer rail |

The capacitances are estimates of the nets and are held until `ctdsm` is extracted.

`loop` takes the bias current of each `ota` from a `bias` cell through a meter and prints it (`ibias1_ua` to `ibias3_ua`), so that the GBW goes as the reference's 1/R (the document bias). `swing`, `step` and `iq` still bias `ota` from an ideal `ibias_ota` source.

`swing` servoes the output to each level through a loop that opens above a few millihertz and reads the gain by an AC analysis at 1 Hz, whose operating point it keeps to check that the servo found one. It walks from 1.3 V off each rail toward the rail, in 50 mV steps down to 0.6 V and 10 mV steps below, and stops at the first point under the gain floor after the first point, which is the last point that the swing figure reads. On the extracted cell of calibration round 3 and its quartered output nmos at ss, 125 C and 2.7 V, the walk gives the same gains at every point and the same figures as the earlier bench, which ran an operating point of its own before each AC analysis and ran every point, in 92 s for the cell and 106 s for its fault against 201 and 184 s, with two runs side by side on one machine.

The DAC will make its unit current from a fraction of `vdd` across a `res_xhigh_po` of the width of `r1`. `swing` therefore puts `fs_ratio` times `dac1_ratio` times `vdd` across a kit `res_xhigh_po` of `r1_w_um` by `r1_l_um` and mirrors its current into the output, so the current follows the corner and the supply. The bench prints it as `idac_ua`. The build chooses the width of 1.41 um and the length that gives `r1` at tt and 27 C from the kit's sheet resistance (2 kOhm per square) and head resistance, 67.665 um for 100 kOhm, until the resistor array sets both. `tests/test_bench_loads.py` holds the current at ff, 125 C and 3.6 V within 2% of a hand calculation from the kit's sheet resistance at that corner and requires it to exceed the current at ss, -40 C and 2.7 V.

| Corner | 2.7 V | 3.6 V |
|---|---|---|
| ss_cold | 7.04 uA | 9.39 uA |
| tt | 8.10 uA | 10.80 uA |
| ff_hot | 9.53 uA | 12.71 uA |

These currents are from `signoff run signoff/ctdsm.toml`. ngspice applies no temperature coefficient to the body of `res_xhigh_po` (hyaline-loop architecture, section Loop model), so the current at ff and 125 C is set by the low sheet resistance alone. The kit's body coefficients would give about 16 uA there at 3.6 V, and the bench does not load the output with that.

`loop` prints the least phase margin of the three uses as `pm_deg`. In `signoff sim signoff/ctdsm.toml loop --schematic --corner tt` at 2.7 V the second integrator, with `rz` and the virtual-ground capacitance, has 74.7 degrees against 88.0 in the first and 84.7 in the follower. In `signoff sim signoff/ctdsm.toml loop -j 8` on the extracted cells, each `ota` biased from `bias`, the second integrator has the least margin at all seven corners at 2.7 and 3.6 V: 67.0 to 76.1 degrees (`pm_int2_deg`), against 78.7 to 81.9 for the follower and 81.8 to 85.5 for the first integrator.

## Step bench

The `step` bench measures how fast `ota` slews in its three uses and how far the first virtual ground moves at a DAC edge. Each `ota` takes its bias from an ideal `ibias_ota` source and carries the `loop` bench's loads and net capacitances (section Bench loads). One transient of 1.6 us with a maximum step of 0.5 ns holds every case, and the post script `benches/step.py` reads the figures from its log. The sign-off configuration lists the bench but no row reads it yet.

| Use | Drive | Figures |
|---|---|---|
| `vcm` follower | a step of 1 V centred on `vdd/2`, rising at 0.2 us and falling at 0.9 us | `follower_slew_rise_v_per_us`, `follower_slew_fall_v_per_us` |
| first integrator | the same step on the non-inverting input and on the far end of `r1` | `int1_slew_rise_v_per_us`, `int1_slew_fall_v_per_us` |
| second integrator | the second DAC's full-scale current, reversed at 0.3 us and back at 1.0 us | `int2_slope_rise_v_per_us`, `int2_slope_fall_v_per_us` |
| first integrator with its DAC | the first DAC's full-scale current, reversed at 0.5 us and 1.2 us while `vin` holds the output ramping | `vg1_edge_mv`, `vg1_ramp_mv`, `vg1_edge_term_mv` |

A slew figure is the output's slope between 20% and 80% of its step, from the level before the step to the settled level before the next. The step of 1 V is about nine times the slew rate over 2 pi GBW (0.11 V at tt), so the ota slews over that part of it. The first integrator is not driven through `r1` alone, because `vin` within the supplies asks at most vdd/2 over r1 c1 of the output, 1.36 V/us at 3.6 V, which is under a third of the slew rate. With the step on both ends of the network, `c1` carries the virtual ground along and the output must follow the step.

Each DAC current is `fs_ratio` times the DAC's ratio times vdd across a `res_xhigh_po` copy of `r1`, as in `swing`, and an ideal source reverses it within 1 ns. Before its edge the second integrator's input current through `r2` cancels its DAC current, so the output rests, then steps by 2 I2 rz (0.113 V at 3.6 V) and ramps at 2 I2 over c2. The peak slope is the largest slope of the output in the 125 ns after the edge, in the sense of the step. For the first integrator, `vin` is half of full scale from `vcm`, the peak of the -6 dBFS tone, on the side that makes each edge turn the output to the loop file's largest slope, 1.23 V/us at 3.6 V (the document Loop model, section Slew rate). `vg1_edge_mv` is the largest distance of `vg1` from `vcm` in the 125 ns after either edge. `vg1_ramp_mv` is the same reading on a copy whose DAC holds the after-edge current through both windows, so that only the ramp moves its virtual ground, and `vg1_edge_term_mv` is the difference.

The figures below are those of the hand-sized design, from `signoff sim signoff/ctdsm.toml step --schematic --at vdd=2.7,3.6 -j 4`, which ran the fourteen corner and supply points in 14 s on four cores, about 4 s a point. On the extracted cell, `signoff sim signoff/ctdsm.toml step --at vdd=2.7,3.6 -j 4` took 40 s, and one point alone took 12 s.

| Figure | tt, 2.7 V | tt, 3.6 V | ss_cold, 2.7 V | ss_cold, 3.6 V | ff_hot, 2.7 V | ff_hot, 3.6 V |
|---|---|---|---|---|---|---|
| `follower_slew_rise_v_per_us` | 4.51 | 4.80 | 3.39 | 4.24 | 5.28 | 5.36 |
| `follower_slew_fall_v_per_us` | 4.73 | 4.69 | 4.02 | 4.31 | 5.47 | 5.34 |
| `int1_slew_rise_v_per_us` | 4.38 | 4.68 | 3.29 | 4.18 | 5.19 | 5.23 |
| `int1_slew_fall_v_per_us` | 4.59 | 4.59 | 3.98 | 4.24 | 5.22 | 4.96 |
| `int2_slope_rise_v_per_us` | 8.13 | 10.80 | 6.95 | 9.03 | 9.78 | 13.14 |
| `int2_slope_fall_v_per_us` | 6.27 | 8.36 | 5.21 | 7.48 | 7.11 | 9.31 |
| `vg1_edge_mv` | 51.4 | 67.2 | 38.5 | 50.2 | 72.6 | 94.7 |
| `vg1_ramp_mv` | 21.8 | 28.4 | 18.7 | 23.7 | 27.3 | 35.6 |
| `vg1_edge_term_mv` | 29.6 | 38.8 | 19.8 | 26.4 | 45.3 | 59.1 |

The least rates are those of the rising step at ss_cold and 2.7 V, 3.39 V/us in the follower and 3.29 V/us in the first integrator, against 4.02 and 3.98 V/us falling. Over the fourteen points the peak slope of the second integrator is 1.2 to 2.6 times the 20% to 80% rates of the other two uses at the same point. In the waveform of the second simulation below, the DAC edge first pulls that output against the step through `c2` and `rz`, and the peak slope comes as the output recovers. After the edge the first virtual ground leaves `vcm` by 1.9 to 3.0 times the distance that the ramp alone gives, and at tt and 3.6 V by more than the nmos pair's linear range of 36.7 mV (the document gm/ID tables, section Virtual-ground excursion).

`tests/test_step_bench.py` holds the bench against the hand equations of the document gm/ID tables (section OTA hand equations) at tt and 3.6 V, and against a second simulation of the same deck with a maximum step of 0.1 ns at ss_cold and 2.7 V, where rise and fall differ most. The second simulation's waveforms are read in Python, and the test holds the bench's figures within 5% of them (10% for the peak slopes). In `python3 -m pytest -q tests/test_step_bench.py` they agreed within 0.1% on every slew, peak slope and virtual-ground figure.

| Figure at tt, 3.6 V | Hand | Bench | Held within |
|---|---|---|---|
| slew rate, (I_tail,n + I_tail,p) / (Cmp + Cmn) | 4.96 V/us | 4.69 to 4.80 V/us (follower), 4.59 to 4.68 V/us (first integrator) | 20% |
| `vg1_ramp_mv`, slope / (2 pi GBW), 1.227 V/us at 7.02 MHz | 27.8 mV | 28.4 mV | 15% |
| `vg1_edge_mv`, 2 I1 over gm of `mpo` and `mno` (21.6 uA over 366.7 uS), less the 9.3 mV of the ramp before the edge | 49.6 mV | 67.2 mV | 35%, missed |

The edge figure is 35.4% over the hand figure and stands in the test as a listed miss.

On the optimiser's sizes, at the sizes file's 3.095 uA at every corner, the same command gave 8.4 to 12.9 V/us of slew in the first integrator (least rising at ss_cold, 2.7 V), 3.1 to 9.2 V/us of peak slope in the second, and 18.4 to 37.5 mV of first virtual ground after the edge (9.7 to 19.9 mV on the ramp alone), the largest at ff_hot and 3.6 V. The test's edge figure remains a listed miss on these sizes.

## Sizing record

The figures that the sizing step predicts are kept in `sizes/ota.record.toml`, beside the sizes. `hyaline-loop size` writes it with the sizes: the mismatch-free class-AB quiescent current at each corner of the specification at 2.7 V from ngspice on the schematic netlist, at the sizes file's bias, and the study's predicted figures at each corner and supply. `make record` rewrites the currents after the sizes are changed by hand. Both are run only when the sizes are changed on purpose. The record carries a digest of the sizes table, so a change of the sizes without a new record fails `tests/test_record.py`, as does a schematic current more than 2% from the record. The extracted cell is held within 5% by `tests/test_design_extracted.py`.

The build copies the currents from the record into the design parameter file and never simulates them, because a nominal taken from the netlist under test would move with a sizing fault. The `iq` post script holds each mismatch sample against that nominal.

| Corner | Quiescent current at 2.7 V |
|---|---|
| tt | 98.54 uA |
| tt_cold | 92.63 uA |
| tt_hot | 109.84 uA |
| ss_cold | 73.15 uA |
| ss_hot | 95.50 uA |
| ff_cold | 115.54 uA |
| ff_hot | 126.32 uA |

## Planted fault

The fault `tests/faults/output_nmos_quartered.patch` quarters the width of `mno`. Through the translinear loop this roughly halves the quiescent current, while the design parameter file stays byte-identical, so the fault entry `output_nmos_quartered_iq` is caught by `iq_mc`. In the fault pass of `.ci/run` on a clean clone of the hand-sized design, the faulted extracted cell drew 4.75 to 8.58 uA over the 40 samples of each of the seven corners, against nominals of 13.06 to 14.40 uA, and `iq_mc` read 0 at every corner. On the optimiser's sizes `iq_mc` reads 0 at every corner too.

The same fault is not caught by `ota_gain_low` or `swing_low`. With `mno` in triode at 0.3 V from `vss`, the cascoded first stage still carries most of the gain. The entries `output_nmos_quartered_gain` and `output_nmos_quartered_swing` therefore stand in `signoff/pending` as out of reach after three attempts, with the figures of each attempt, all from the fault pass of `signoff run signoff/ctdsm.toml` on the extracted cell.

| Attempt | Load of `swing` | Least gain at 0.3 V from `vss` | Largest `swing_low` |
|---|---|---|---|
| none, design | loop file, DAC current of each corner and supply | 98.4 dB (ff_hot, 2.7 V) | 0.05 V (every corner) |
| 1 | 100 kOhm and 10 uA | 86.2 dB (ff_hot, 3.6 V) | 0.0885 V (ss_hot, 2.7 V) |
| 2 | loop file, DAC current of each corner and supply | 85.5 dB (ff_hot, 3.6 V, 12.71 uA) | 0.0786 V (ss_hot, 2.7 V, 7.05 uA) |
| none, optimiser's sizes | as attempt 2 | 75.8 dB (ff_hot, 2.7 V) | 0.133 V (ff_hot, 3.6 V) |
| 3, optimiser's sizes | as attempt 2 | 65.6 dB (ff_hot, 3.6 V) | 0.235 V (ff_hot, 3.6 V) |

The larger DAC current at ff and 3.6 V took 0.7 dB more gain than the stand-in, and the smaller current at ss and 2.7 V gave back some swing. Both rows stay well inside their limits.
