# Optimiser

The optimiser sizes `ota` and the constant-gm reference of the `bias` cell for the loop file's design GBW G of 12 MHz. It is an optuna study over the inversion level and length of each device group, the branch currents, the Miller capacitors and the reference, judged by the hand equations of the document gm/ID tables (section OTA hand equations) at the seven corners of the specification at 2.7 V and 3.6 V. No simulator runs inside the study. `python3 -m hyaline_loop.optimise` runs it and writes the sizes, the reference and a sizing record to `build/optimise/`.

## Reference

Every `ota` takes its bias current from a beta multiplier in `bias`. The diode `m1` is a replica of the input pairs (same gm/ID and length, thick-oxide nfet), `m2` is `ratio` times as wide with the resistor in its source, and a cascoded one-to-one pmos mirror holds the drain of `m2` at that of `m1`. The loop settles where VGS(m1) - VGS(m2) = I R, so the replica's gm goes as 1/R and the input pairs' gm follows it at their equal inversion level. The resistor is a `res_xhigh_po` of `r1`'s width (1.41 um), and the Miller capacitors are MiM like `c1`, so GBW times rc stays near G.

The study solves that loop on the tables at every corner. ngspice gives the body of `res_xhigh_po` no temperature coefficient, so R at a corner is taken from the kit's sheet resistance at the corner's res corner (2000, 2300 and 1700 ohm per square, heads scaled by 1, 1.125 and 0.875) as the sign-off will simulate it, not as silicon will have it. With `m2`'s drain one VSG below vdd instead, the short replica's DIBL moved the current by 17% from 2.7 to 3.6 V, which is why the mirror is cascoded.

The rc of a corner is `r1` times `c1` at its res and cap corners over their nominal product, with `c1` taken as MiM units of 20 um by 20 um until the MiM array is drawn. It gives 1 at tt, 1.294 at ss and 0.749 at ff.

## Variables

Widths are worked out at tt, 27 C from the current that a group carries and ID/W at its gm/ID and length, at VDS 0.9 V (diodes at VDS = VGS) and VSB 0 (the nmos pair at 0.5 V). Devices on the gate of a bias diode (tails, summing sources, bias branches) take that diode's VGS at their own length. Each device gets nf = W / 5 um rounded, so that a finger is near the 5 um of the tables, an even count for the input pairs, which the layout draws in common centroid, and no device uses m. Lengths are points of the tables' grid.

| Variable | Range | Devices |
|---|---|---|
| `pair_gm_id`, `pair_l` | 8 to 18 /V, 0.5 to 2 um | `mn1`, `mn2`, `mp1`, `mp2`, and the reference's `m1` and `m2` |
| `tail_l` | 1 to 8 um | `mn3`, `mp3` |
| `source_l` | 1 to 8 um | `mp4`, `mp5` |
| `bias_p_gm_id`, `bias_n_gm_id`, `bias_l` | 4 to 14 /V, 1 to 8 um | `mb0` to `mb3`, `mb4` to `mb6` |
| `mirror_gm_id`, `mirror_l` | 4 to 16 /V, 1 to 8 um | `mn4`, `mn5` |
| `cascode_gm_id`, `cascode_l` | 6 to 18 /V, 0.5 to 2 um | `mp6`, `mp7`, `mn6`, `mn7` |
| `fold_vds`, `cascode_bias_l` | 0.25 to 0.7 V, 2 to 8 um | `mc1`, `mc2`, sized to leave `fold_vds` across the summing sources and the mirror |
| `stack_l` | 0.5 to 4 um | `md1` to `md4`, sized so that each translinear loop closes at `iq_ua` |
| `control_gm_id`, `control_l` | 6 to 18 /V, 0.5 to 4 um | `mn8`, `mn9`, `mp8`, `mp9` |
| `output_gm_id`, `output_l` | 6 to 18 /V, 0.5 to 2 um | `mno`, `mpo` |
| `miller_um` | 6 to 20 um | `cmp`, `cmn`, one MiM unit each, at most 20 um a side as the layout requires |
| `ibias_ua` | 1 to 8 uA | current of `mb0` and of the reference |
| `tail_ua` | 2 to 80 uA | each tail |
| `control_share` | 0.25 to 1.5 | class-AB control current over the tail; each summing source carries half the tail plus it |
| `stack_ua` | 0.5 to 8 uA | `mb3` and `mb6` |
| `iq_ua` | 5 to 150 uA | class-AB output current |
| `reference_ratio` | 2, 4 or 8 | width of `m2` over `m1` |

The cascode bias diodes carry half the bias current. The reference current is the bias current of one `ota`, and its corner value biases the hand equations at each corner.

## Objective

The study minimises the supply current of one `ota` (bias branches, the pmos tail, both summing sources, which carry the nmos tail, and the class-AB output at mid-rail without load) at the worst of the seven corners at 2.7 V, plus a penalty on the spread of the quiescent current. The spread comes from the mismatch coefficients of the tables (the document gm/ID tables, section Mismatch). Each translinear loop sets VGS of its output device as a sum of three gate-source voltages, so the threshold and current-factor errors of `md3`, `md4`, `mn9` and `mno` (and their pmos twins), and the current error of the mirror that feeds each stack, move the output current by gm/ID of the output device times the voltage error. The two loops share the control current, so with equal sides the quiescent current takes half of each loop's error. The penalty is the worst current times (3 sigma / 0.3)^4, which is 6% of it at half the window and all of it where three sigma fills the 30% window of `iq_mc`.

## Limits and margins

Every limit is held at every corner at 2.7 V and 3.6 V. The margins are the hand equations' measured error against sign-off on the hand-sized `ota` (the document gm/ID tables, section Against sign-off).

| Limit | Predicted figure | Margin | Source of the margin |
|---|---|---|---|
| GBW times rc within 0.8 to 1.2 of G | f times the first integrator's loop gain at a fifth of its crossover, as `gbw_tracking` reads it, times the corner's rc | 3.4% on each side | GBW within 3.4% of sign-off |
| phase margin of each use at least 55 degrees | first integrator, second integrator and follower with the `loop` bench's loads | 3.5 degrees | 1.2 to 3.5 degrees optimistic |
| phase margin of each use at most 75 degrees | as above | none | the hand figure is high, so the simulated one lies lower |
| slew rate at least the loop file's limit over rc, scaled by vdd over 3.6 V, 1.27 times it at ss_cold | (tail_n + tail_p) / (Cmp + Cmn) | 13% | no sign-off figure, so the largest current error, that of the quiescent current |
| DC gain 0.3 V from each rail at least 60 dB | `swing` bench load, the DAC current from `r1` at the corner's res corner | 3.1 dB | gains 0.3 V from a rail within 3.1 dB |
| first integrator's virtual-ground ramp inside both pairs' linear range | slope of the loop file at the corner's rc, scaled by vdd over 3.6 V, over 2 pi GBW | 3.4% | GBW error |
| tails' headroom | VDS less VDSAT of `mn3` and `mp3` | 50 mV | none measured |
| quiescent spread | 3 sigma at most 30% | none | |
| area | gate area and both Miller capacitors at most 3201 um2 | none | three `ota` in a third of the modulator's 0.2 mm2 at the hand-sized layout's 6.94 um2 of layout for each um2 of gate and MiM |

The virtual-ground edge term, which a short transient of one integrator with its DAC is to calibrate, is not in the study yet, so the excursion limit holds the ramp term only. The input common-mode range is held through the operating point at mid-rail, which the hand equations solve or reject.

## Calibration

With `--calibration` the predicted GBW and phase margins are corrected at each corner by the simulated figures of an earlier best design. The GBW is scaled by the ratio of the first integrator's simulated crossover to the predicted one, and each use's phase margin is shifted by its simulated less predicted value, both the mean of the two supplies. `python3 -m hyaline_loop.optimise.against` writes the file. The calibration in `build/optimise/calibration.toml` came from the first study's best sizes at the benches' ideal bias of 5.32 uA, where the predicted crossover was 1.4 to 6.2% low and the predicted phase margins 4.5 to 15 degrees high, far more than on the hand-sized `ota`. It was fed back once.

## Study

The study is a TPE sampler (multivariate, seed 20261223, 200 random trials first) with one constraint per limit, each the worst over the fourteen points. A trial whose sizes can't be drawn or whose operating point the hand equations can't solve is infeasible. The fourteen points of a trial are evaluated in four worker processes, so the same seed and trial count give the same sizes. The chosen design is the feasible trial of least objective, or, when none is feasible, the trial of least summed violation, and the command then exits with status 2.

| Run | Command | Trials | Time | Feasible | Best trial | Worst supply current |
|---|---|---|---|---|---|---|
| first | `python3 -m hyaline_loop.optimise --seed 20261223 --trials 3000` | 3000 | 654 s | 123 | 2777 | 146.5 uA (ff_hot) |
| calibrated | `python3 -m hyaline_loop.optimise --seed 20261223 --trials 3000 --calibration build/optimise/calibration.toml` | 3000 | 632 s | 0 | 2575 | 91.9 uA (ff_hot), phase margin 75.00 degrees against 75 |
| calibrated | `python3 -m hyaline_loop.optimise --seed 20261223 --trials 5000 --calibration build/optimise/calibration.toml` | 5000 | 1207 s | 6 | 4837 | 90.4 uA (ff_hot) |
| calibrated, again | the same | 5000 | 1163 s | 6 | 4837 | 90.4 uA (ff_hot), the same sizes |

The first run had neither the even finger count of the pairs, the 20 um Miller side nor the area limit. Its best design had 5573 um2 of gate and 26.7 um Miller sides, and the layout refused it. The design below is that of the last two runs, which differ only in the sizes file's `ibias_ua` (2.005 uA, the variable, in the first of them and 1.795 uA, the reference's current at tt, in the second). Each trial takes about 0.24 s on four worker processes, and the sampler's own time grows with the trial count.

## Design

`build/optimise/ota.toml` holds the sizes in the form of the sizes file, with `ibias_ua` at the reference's current at tt, which the benches take until `bias` exists. `build/optimise/bias.toml` holds the reference and its current at every corner, and `build/optimise/ota.record.toml` the predicted figures at every corner and supply, with the quiescent currents at 2.7 V in the layout of the sizing record. The last study chose input pairs at 0.5 um and a gm/ID of 10 /V at tt with two fingers of 0.44 um (nmos) and 1.44 um (pmos), tails of 10.5 uA (29 and 81 um wide at 4 um), and Miller capacitors of 19.44 um a side. The replica `m1` is 0.42 um by 0.5 um, the least width of the device, `m2` is eight times as wide, and R is 62.6 kOhm (42.36 um long). The reference gives 1.157 uA at ss_cold, 1.795 uA at tt and 3.120 uA at ff_hot.

## Against the hand-sized design

The hand-sized `ota` runs from its ideal 2 uA at every corner, and the optimised one from the reference's current at each corner. The predicted figures are the hand equations' (the optimised design's with the calibration), and the simulated ones are from the runs of the next section and, for the hand-sized `ota`, from the sign-off figures of the document gm/ID tables (section Against sign-off). The simulated GBW times rc is the first integrator's simulated crossover scaled by the predicted ratio of GBW to crossover, since the `loop` bench does not yet print `gbw_rc_ratio`.

| Figure | Hand-sized | Optimised |
|---|---|---|
| worst supply current at 2.7 V, predicted | 39.6 uA (ff_hot) | 90.4 uA (ff_hot) |
| gate area and Miller capacitors | 956 and 800 um2 | 1762 and 756 um2 |
| layout bounding box after `make all` | 12189 um2 | 28418 um2 |
| least gain 0.3 V from a rail, predicted / simulated | 97.9 / 98.4 dB | 79.0 / 79.2 dB (ff_hot, 3.6 V, below vdd) |
| GBW times rc over G, predicted | 0.372 to 0.807 | 0.865 to 1.045 |
| GBW times rc over G, simulated | 0.38 to 0.84 (crossover times rc) | 0.852 to 0.943 |
| phase margin of the three uses, predicted / simulated | 76.4 to 86.5 / 74.2 to 84.1 degrees | 58.7 to 74.9 / 64.1 to 80.7 degrees |
| quiescent current at 2.7 V, predicted / simulated | 13.3 to 15.8 / 13.06 to 14.40 uA | 4.32 to 13.46 / 3.25 to 12.02 uA |
| quiescent current sigma, predicted / simulated (40 samples at 2.005 uA) | not computed | 5.1% / 5.0 to 8.1% |

The hand-sized `ota` misses the GBW window by a factor of about two, as expected of a design for 6.8 MHz, and runs from a bias that does not track R. The optimised one costs 2.3 times its current and 2.3 times its layout area for a GBW that tracks rc.

## Predicted against simulated

The sizes were simulated on the schematic in a copy of the project with `build/optimise/ota.toml` and `ota.record.toml` as its sizes and sizing record, after `make all`, which drew the layout. Until `bias` exists the benches bias `ota` from one ideal source. The benches were therefore run as they stand, at the sizes file's 1.795 uA at every corner, and then each corner alone with the ideal source set to the reference's predicted current there. The table gives the second set, predicted with the calibration / simulated. The first set agrees with its prediction as closely (crossover within 13% after the calibration and 6.2% before it, phase margins 3 to 6 degrees above the calibrated prediction, 64.1 to 80.7 degrees in all).

```
signoff sim signoff/ctdsm.toml loop swing iq --schematic -j 4
signoff sim signoff/ctdsm.toml iq --schematic --samples 0 --at vdd=2.7,3.6 --at iq_tolerance=0.3 -j 4
signoff sim signoff/ctdsm.toml loop swing --schematic --corner CORNER --at ibias_ota=CURRENT -j 4
signoff sim signoff/ctdsm.toml iq --schematic --corner CORNER --samples 0 --at vdd=2.7,3.6 --at iq_tolerance=0.3 --at ibias_ota=CURRENT -j 4
python3 -m hyaline_loop.optimise.against build/optimise/ota.toml LOGS --iq IQ_LOGS --calibration build/optimise/calibration.toml
```

| Corner | vdd (V) | ibias (uA) | GBW x rc / G | PM int1 (deg) | PM int2 | PM follower | Gain 0.3 V above vss (dB) | Gain 0.3 V below vdd | Iq (uA) | Supply, predicted (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.7 | 1.795 | 0.922 / 0.881 | 71.8 / 77.1 | 68.3 / 73.4 | 63.7 / 68.4 | 93.1 / 92.5 | 94.8 / 96.1 | 7.44 / 6.17 | 51.3 |
| tt | 3.6 | 1.795 | 0.969 / 0.913 | 72.6 / 77.8 | 68.4 / 73.4 | 64.8 / 70.1 | 92.9 / 92.4 | 94.3 / 95.7 | 9.10 / 7.55 | 53.4 |
| tt_cold | 2.7 | 1.370 | 0.963 / 0.895 | 71.7 / 76.4 | 68.2 / 72.8 | 63.2 / 67.5 | 99.1 / 97.0 | 100.2 / 101.0 | 6.48 / 5.05 | 39.7 |
| tt_cold | 3.6 | 1.370 | 1.024 / 0.939 | 72.6 / 77.4 | 68.2 / 72.8 | 64.6 / 69.4 | 99.8 / 97.9 | 99.8 / 101.8 | 8.22 / 6.41 | 41.8 |
| tt_hot | 2.7 | 2.493 | 0.893 / 0.868 | 71.6 / 78.0 | 68.2 / 74.3 | 63.5 / 69.8 | 85.3 / 83.6 | 83.6 / 84.6 | 9.83 / 8.55 | 71.1 |
| tt_hot | 3.6 | 2.493 | 0.931 / 0.891 | 72.3 / 78.3 | 68.3 / 73.9 | 64.5 / 71.0 | 84.8 / 82.7 | 83.2 / 83.2 | 11.71 / 10.13 | 73.4 |
| ss_cold | 2.7 | 1.157 | 0.971 / 0.883 | 73.8 / 77.7 | 71.8 / 75.7 | 66.1 / 69.3 | 98.4 / 98.9 | 100.8 / 101.2 | 4.32 / 3.25 | 31.9 |
| ss_cold | 3.6 | 1.157 | 1.045 / 0.927 | 74.9 / 78.8 | 72.0 / 75.8 | 67.7 / 71.9 | 99.1 / 99.8 | 101.0 / 102.4 | 5.68 / 4.29 | 33.7 |
| ss_hot | 2.7 | 2.077 | 0.909 / 0.852 | 74.2 / 80.4 | 71.9 / 77.9 | 67.4 / 73.8 | 86.2 / 86.4 | 85.7 / 87.2 | 7.33 / 6.21 | 58.0 |
| ss_hot | 3.6 | 2.077 | 0.951 / 0.876 | 74.9 / 80.7 | 72.1 / 77.4 | 68.4 / 74.9 | 85.7 / 85.4 | 85.5 / 86.1 | 8.88 / 7.55 | 60.0 |
| ff_cold | 2.7 | 1.673 | 0.930 / 0.898 | 68.9 / 74.3 | 63.6 / 68.7 | 59.4 / 64.1 | 98.4 / 95.0 | 99.0 / 100.4 | 9.55 / 7.73 | 50.5 |
| ff_cold | 3.6 | 1.673 | 0.987 / 0.943 | 69.6 / 75.2 | 63.3 / 68.6 | 60.3 / 65.7 | 99.1 / 95.8 | 98.3 / 100.6 | 11.72 / 9.54 | 53.1 |
| ff_hot | 2.7 | 3.120 | 0.865 / 0.875 | 68.5 / 74.7 | 63.5 / 69.6 | 58.7 / 64.3 | 81.5 / 80.1 | 79.7 / 81.0 | 13.46 / 12.02 | 90.4 |
| ff_hot | 3.6 | 3.120 | 0.899 / 0.899 | 69.1 / 75.2 | 63.5 / 69.3 | 59.6 / 65.6 | 81.8 / 79.3 | 79.0 / 79.2 | 15.76 / 14.03 | 93.1 |

At tt, 27 C and 2.7 V the first integrator's crossover is predicted 1.6% high before the calibration and 4.6% high after it, against 25% and 10%, and the gains 0.3 V from each rail are predicted 0.6 dB high and 1.3 dB low, against 3 dB. Over the fourteen points the uncalibrated crossover lies within 6.2% of the simulated one and the gains within 3.4 dB.

The phase margin is where the prediction fails. On these sizes the hand equations are 2.0 to 4.8 degrees high in the first integrator, 0 to 2 in the second and 4.5 to 9.4 in the follower, while on the first study's sizes, four times the gate area, they were 6.9 to 10.9, 4.5 to 7.8 and 9.7 to 15 degrees high. The calibration taken there therefore over-corrects here, and the simulated phase margins land 3 to 6 degrees above the calibrated prediction. Every use stays above 55 degrees (64.1 at least), but the first integrator exceeds 75 degrees at twelve of the fourteen points (80.7 at most, ss_hot, 3.6 V) and the second at ss_cold and ss_hot (77.9 at most). The hand equations leave out the pole of the summing mirror (`mn4`, `mn5`) and of the cascodes' drains in its branch, which grows with the devices, so a calibration measured on one design does not carry to another of a different size.

The quiescent current is predicted 12 to 33% high, more than on the hand-sized `ota`. The input pairs' fingers of 0.44 um and the replica's 0.42 um lie far from the tables' 5 um, and the kit's models are binned in width.

## Limits that hold and that do not

| Limit | Predicted, worst | Simulated, worst | Status |
|---|---|---|---|
| GBW times rc within 0.8 to 1.2 of G | 0.865 (ff_hot, 2.7 V) and 1.045 (ss_cold, 3.6 V) | 0.852 and 0.943 (estimate) | met |
| phase margin at least 55 degrees | 58.7 (follower, ff_hot, 2.7 V) | 64.1 (follower, ff_cold, 2.7 V) | met |
| phase margin at most 75 degrees | 74.9 (first integrator, ss_cold and ss_hot, 3.6 V) | 80.7 (first integrator, ss_hot, 3.6 V) | missed in simulation at 12 points |
| gain 0.3 V from a rail at least 60 dB | 79.0 dB | 79.2 dB | met |
| slew rate | 7.63 V/us against 3.25 V/us with the margin (ss_cold, 2.7 V) | not simulated | predicted only |
| virtual-ground ramp inside the linear range | 16.1 mV against 50.7 mV (ss_cold, 3.6 V) | not simulated | ramp term only |
| tails' headroom at least 50 mV | 54 mV (ss_cold, 2.7 V) | not simulated | predicted only |
| quiescent spread, 3 sigma at most 30% | 15.3% | 15 to 24% | met |

The `iq_mc` row of the first set of runs reads 0 at ff_hot, because the sizing record's nominal is the prediction at the reference's current there (13.46 uA at 3.120 uA), while those runs bias every corner at 1.795 uA (7.55 uA simulated). The sizing record of the sizes file must hold a schematic current within 2%, so the record that `make record` writes from a schematic run, not this predicted one, is the one to keep beside these sizes.

## Open items

The design meets the GBW window in simulation, with the first integrator's crossover at 14.7 to 15.1 MHz and every phase margin at least 64 degrees at ff_hot, so the window can be held at that corner. The phase margin's upper limit is missed because the calibration came from a design of another size, and a second feedback from these sizes would be needed to close it. The hand equations' mirror pole, the virtual-ground edge term from an integrator transient, a slew bench, and a bias cell that replaces the ideal source are not yet in place, and the sizing record that goes beside the sizes must come from a schematic run while the predicted quiescent current is 12 to 33% high.
