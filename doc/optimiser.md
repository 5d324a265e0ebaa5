# Optimiser

The optimiser sizes `ota` and the constant-gm reference of the `bias` cell for the loop file's design GBW G. Runs 1 to 5 below were made for the loop derived over the untrimmed RC span, G = 12 MHz. The committed sizes are those of calibration round 1 for the loop derived for the trimmed span, G = 8 MHz with the window up to 85 degrees (the document Loop model, and section Calibration rounds below). It is an optuna study over the inversion level and length of each device group, the branch currents, the Miller capacitors and the reference, judged by the hand equations of the document gm/ID tables (section OTA hand equations) at the seven corners of the specification at 2.7 V and 3.6 V. No simulator runs inside the study. `hyaline-loop size` (`make size`) runs it and writes the sizes file `sizes/ota.toml`, the reference `sizes/bias.reference.toml` and the sizing record `sizes/ota.record.toml`; `python3 -m hyaline_loop.optimise` runs the same study and writes its files to `build/optimise/` instead, for trials that are not to be committed.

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

Every limit is held at every corner at 2.7 V and 3.6 V. G, the GBW window and both phase-margin edges are read from the loop file: the lower edge is the lowest phase margin at which the loop model costs the window, and the upper edge is `upper_edge_deg`, the highest costed margin up to which every point of the window meets the loop model's criterion (85 degrees for the committed loop, 75 degrees for the loop before). The phase margins are predicted for the extracted cell (sections Hand equations and Calibration), the other figures for the schematic. The margins are the hand equations' measured error against sign-off on the hand-sized `ota` (the document gm/ID tables, section Against sign-off), except where the table says otherwise.

| Limit | Predicted figure | Margin | Source of the margin |
|---|---|---|---|
| GBW times rc within 0.8 to 1.2 of G | f times the first integrator's loop gain at a fifth of its crossover, as `gbw_tracking` reads it, times the corner's rc | 3.4% on each side | GBW within 3.4% of sign-off |
| phase margin of each use at least the window's lower edge, 55 degrees | first integrator, second integrator and follower with the `loop` bench's loads and the layout's wiring | 3 degrees | what the calibration may not carry from one design to the next |
| phase margin of each use at most the window's upper edge | as above | 1.5 degrees | as above |
| slew rate at least the loop file's limit over rc, scaled by vdd over 3.6 V, 1.27 times it at ss_cold | (tail_n + tail_p) / (Cmp + Cmn) | 13% | no sign-off figure, so the largest current error, that of the quiescent current |
| DC gain 0.3 V from each rail at least 60 dB | `swing` bench load, the DAC current from `r1` at the corner's res corner | 3.1 dB | gains 0.3 V from a rail within 3.1 dB |
| first integrator's virtual-ground ramp inside both pairs' linear range | slope of the loop file at the corner's rc, scaled by vdd over 3.6 V, over 2 pi GBW | 3.4% | GBW error |
| tails' headroom | VDS less VDSAT of `mn3` and `mp3` | 50 mV | none measured |
| quiescent spread | 3 sigma at most 30% | none | |
| area | gate area and both Miller capacitors at most 3201 um2 | none | three `ota` in a third of the modulator's 0.2 mm2 at the hand-sized layout's 6.94 um2 of layout for each um2 of gate and MiM |

The virtual-ground edge term is not in the study, so the excursion limit holds the ramp term only (section Open items). The input common-mode range is held through the operating point at mid-rail, which the hand equations solve or reject. No limit holds the input pairs' offset or noise.

## Hand equations

The loop gain of each use is solved on five nodes: the cascode sources `fp2` and `fn2`, the output gates `gp` and `gn`, and the output, with the Miller capacitors from the output to the cascode sources and the output devices' gate-drain capacitances from their gates to the output. The nmos pair's direct half enters at `fp2`, the pmos pair's at `fn2`, and the inverting halves of both pairs reach `fn2` through the summing mirror. The mirror's input is a cascoded diode, so the gate node `x2` of `mn4` and `mn5` and the source `fn1` of `mn6` form a loop of second order, and the nmos half passes `fp1` on its way to `x2`. An earlier form lumped the cascode sources and the gates into one node each and left the mirror out. On a design whose mirror pole lay below the crossover (5.1 MHz against 7.8 MHz) it was 8 to 10 degrees optimistic in every use.

On the committed sizes the hand equations without calibration agree with the schematic's phase margins within 1 degree at every corner and supply, with the first integrator's crossover 4.6 to 7.1% high (section Predicted against simulated).

With `--wiring` the study adds the capacitance of an extracted layout at each node. `python3 -m hyaline_loop.gmid.wiring` reads it from the wiring capacitors of an extracted `ota` and writes `sizes/ota.wiring.toml`: each signal node's capacitance to the supplies, the bias lines and the tails, and the couplings between the five nodes, where a coupling to a signal node outside them counts at both ends as capacitance to ground. The committed file is the wiring of the layout of the design before the committed one (the fourth run of the table in section Study), which carried 54 fF on `gp`, 72 fF on `fp2` and 46 fF on `x2`.

## Calibration

With `--calibration` the predicted GBW and phase margins are corrected at each corner from simulated figures of an earlier design. The GBW is scaled by the ratio of the first integrator's simulated crossover to the predicted one, and each use's phase margin is shifted by its simulated less predicted value, both the mean of the two supplies. `python3 -m hyaline_loop.optimise.against` writes the file, from `signoff sim` logs of the `loop` and `swing` benches with the ideal bias source set to the reference's current at each corner.

Calibrated against the schematic, the designs passed the schematic's limits but lost 13 to 28 degrees of phase margin on extraction at tt, far more than the hand-sized `ota` (3.7 degrees), because their small devices and Miller capacitors of 0.2 to 0.34 pF left the wiring a large share of each node. The committed calibration, `sizes/ota.calibration.toml`, is therefore taken against the extracted cell of the fourth design, with that design's wiring in the hand figures. It lowers the phase margins by 5.7 to 11.7 degrees and the GBW by 1 to 16%. On that design (cascodes of 3.11 and 10.56 um at 0.5 um) the hand equations with its wiring were 7 to 12 degrees optimistic, and on the committed one (7.8 and 26.3 um at 0.75 um) they are close, for a cause that the five nodes do not show. The calibration therefore over-corrects the committed design, whose extracted phase margins lie 6 to 11 degrees above the calibrated prediction.

## Calibration rounds

Each round calibrates the study from the extracted cell of the sizes before it, with that layout's wiring, sizes again with `make size`, and runs the new cell extracted at the reference's current of each corner (`signoff sim signoff/ctdsm.toml loop swing --corner CORNER --at ibias_ota=CURRENT -j 8`). `python3 -m hyaline_loop.optimise.against SIZES LOGS --calibration ... --wiring ... --round` compares the prediction with the runs and fails unless every use's phase margin agrees within 3 degrees at every corner and supply. From round 2 on, the calibration also scales the study's quiescent spread by the largest sigma over the mismatch-free current of three 40-sample Monte Carlo runs at ss_cold, 2.7 V (seeds 0, 7 and 8, `signoff sim signoff/ctdsm.toml iq --corner ss_cold --samples 40 --seed N --at vdd=2.7 --at iq_tolerance=0.3`), and the study keeps three sigma of the scaled spread under 25%. The logs are committed in `tests/fixtures/calibration/`.

| Round | Calibration from | Worst supply current, study | Extracted phase margin | Predicted less extracted, furthest |
|---|---|---|---|---|
| 0 | run 4's extracted cell, applied to run 5 under the loop for the trimmed span | 79.2 uA (run 5) | 57.5 to 79.7 degrees | -11.2 degrees (follower, tt_cold, 2.7 V) |
| 1, committed | run 5's extracted cell | 157.9 uA (ff_hot, 2.7 V) | 58.6 to 74.8 degrees | +6.6 degrees (follower, ff_hot, 3.6 V) |
| 2, not committed | round 1's extracted cell, spread 9.96% measured against 5.27% predicted | 195.8 uA (ff_hot, 2.7 V) | 54.5 to 74.1 degrees | +4.4 degrees (second integrator, ff_cold, 2.7 V) |

On run 5's cell the hand equations with its wiring and without calibration came within 3.0 degrees at every point, closer than with the calibration it was sized with. The rounds did not converge within 3 degrees in the two run here. Each calibration is taken at one design and moves the study to another, whose output stage and wiring differ: round 1 chose an output nmos of 238.08 um in 48 fingers, round 2 one of 113.85 um at 1.5 um in 23. Round 2 is not committed, because its second integrator's margin falls to 54.5 degrees at ff_hot and 3.6 V, under the 55 degrees of `ota_pm`, and it draws more current. Its sizes and logs are kept in `tests/fixtures/calibration/round2/`. The committed calibration, `sizes/ota.calibration.toml`, is round 1's, and `sizes/ota.wiring.toml` is run 5's layout. Against the loop before, the study now buys the second integrator's margin with output current, from 79.2 uA to 157.9 uA at its worst point, and a third round has not been run.

## Study

The study is a TPE sampler (multivariate, seed 20261223, 200 random trials first) with one constraint per limit, each the worst over the fourteen points. A trial whose sizes can't be drawn or whose operating point the hand equations can't solve is infeasible. The fourteen points of a trial are evaluated in worker processes (`-j`), whose count does not change the result, so the same seed, trial count and inputs give the same sizes. The chosen design is the feasible trial of least objective. `hyaline-loop size` writes nothing when no trial is feasible, and `python3 -m hyaline_loop.optimise` then writes the trial of least summed violation and exits with status 2. The sizing record's quiescent currents come from mismatch-free runs of the schematic at the new sizes (`benches/iq.sp` at each corner at 2.7 V, at the sizes file's bias), since the `iq` rows hold the design against them, and the predicted figures of each corner and supply go beside them.

Each run took 5000 trials. The first three used the lumped hand equations and the phase-margin margins of the hand-sized design (3.5 degrees below, none above). The mirror's doublet came in with the fourth, the five nodes with the fifth, and the 3 and 1.5 degree margins with the last.

| Run | Hand equations, calibration | Time | Best trial | Worst supply current | Phase margin on the schematic | On the extracted cell |
|---|---|---|---|---|---|---|
| 1 | lumped, calibrated from an earlier design four times larger | 1207 s | 4837 | 90.4 uA | 64.1 to 80.7 degrees | not run |
| 2 | with the mirror's pole, calibrated from run 1's schematic | 867 s | 4640 | 28.3 uA | 51.0 to 60.7 | not run |
| 3 | five nodes, calibrated from run 2's schematic | 750 s | 4948 | 54.9 uA | 58.7 to 74.0 | 19.0 to 61.7 (benches' bias) |
| 4 | as run 3, calibrated from run 3's schematic | 740 s | 4581 | 45.0 uA | 55.5 to 73.0 | 31.2 to 64.0 (benches' bias) |
| 5, committed | with run 4's wiring, calibrated from run 4's extracted cell | 806 s | 4750 | 79.2 uA | 68.0 to 82.6 | 64.9 to 79.2 |

Runs 1 and 2 were `python3 -m hyaline_loop.optimise`, runs 3 to 5 `hyaline-loop size` with `--folder` outside the project, and `make size` then wrote the committed files (1029 s, the same sizes as run 5). The phase margins are those of the three uses over the seven corners at 2.7 and 3.6 V, each corner at the reference's current, except for the two extracted figures marked, which ran at the sizes file's one bias current as the benches do.

## Design

This section and the two after it describe run 5, sized for the loop before the trimmed span; the committed sizes of calibration round 1 are in the sizes file and its sizing record. For run 5 the study chose input pairs at 0.5 um with two fingers of 0.48 um (nmos) and 2.01 um (pmos), tails of 3.47 um (nmos) and 8.14 um (pmos) at 3 um, cascodes of 7.8 um and 26.3 um at 0.75 um, a summing mirror of 13.71 um at 2 um, output devices of 11.56 um and 39.76 um at 0.75 um, and Miller capacitors of 12.93 um a side. The reference's `m1` is 1.8 um by 0.5 um, `m2` is eight times as wide, and R is 31.3 kOhm (21.17 um long). It gives 2.083 uA at ss_cold, 3.095 uA at tt and 4.957 uA at ff_hot, and the sizes file's `ibias_ua` is the tt current, which every bench takes until `bias` exists.

## Against the hand-sized design

The hand-sized `ota` runs from its ideal 2 uA at every corner, the optimised one from the reference's current at each corner. The figures are predicted by the hand equations, and the simulated phase margins are those of run 5 above.

| Figure | Hand-sized | Optimised |
|---|---|---|
| worst supply current at 2.7 V, predicted | 39.6 uA (ff_hot) | 79.2 uA (ff_hot) |
| gate area and Miller capacitors | 956 and 800 um2 | 799 and 334 um2 |
| GBW times rc over G, predicted | 0.38 to 0.81 | 0.83 to 1.03 |
| GBW times rc over G, extracted (estimate) | not run | 0.914 to 0.979 |
| phase margin of the three uses, extracted | 70.5 and more (sign-off) | 64.9 to 79.2 degrees |

The hand-sized `ota` misses the GBW window by a factor of about two and runs from a bias that does not track R. The optimised one costs twice its worst supply current at ff_hot, where the reference's current is 2.5 times the hand-sized bias, for a GBW that tracks rc, in less gate and capacitor area. The extracted GBW times rc is the first integrator's extracted crossover scaled by the predicted ratio of GBW to crossover, since the `loop` bench does not yet print `gbw_rc_ratio`.

## Predicted against simulated

The sizes were simulated in a copy of the project with them as its sizes and sizing record, after `make all`, each corner alone with the ideal source set to the reference's predicted current there:

```
signoff sim signoff/ctdsm.toml loop swing --schematic --corner CORNER --at ibias_ota=CURRENT -j 4
signoff sim signoff/ctdsm.toml iq --schematic --corner CORNER --samples 0 --at vdd=2.7,3.6 --at iq_tolerance=0.3 --at ibias_ota=CURRENT -j 4
signoff sim signoff/ctdsm.toml loop swing --corner CORNER --at ibias_ota=CURRENT -j 8
python3 -m hyaline_loop.optimise.against sizes/ota.toml SCHEMATIC_LOGS --iq IQ_LOGS
python3 -m hyaline_loop.optimise.against sizes/ota.toml EXTRACTED_LOGS --calibration sizes/ota.calibration.toml --wiring sizes/ota.wiring.toml
```

The schematic against the hand equations alone, predicted / simulated:

| Corner | vdd (V) | ibias (uA) | Crossover (MHz) | PM int1 (deg) | PM int2 | PM follower | Gain 0.3 V above vss (dB) | Gain 0.3 V below vdd | Iq (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.7 | 3.095 | 12.88 / 12.14 | 81.0 / 80.8 | 72.9 / 73.0 | 76.9 / 77.2 | 81.8 / 81.1 | 83.7 / 79.2 | 10.42 / 11.20 |
| tt | 3.6 | 3.095 | 13.47 / 12.70 | 81.4 / 81.1 | 72.6 / 72.6 | 77.8 / 77.8 | 82.7 / 82.6 | 84.4 / 80.4 | 12.46 / 13.54 |
| tt_cold | 2.7 | 2.421 | 12.67 / 11.97 | 81.4 / 80.9 | 73.3 / 73.2 | 77.5 / 77.5 | 84.8 / 84.3 | 86.1 / 80.5 | 8.32 / 9.07 |
| tt_cold | 3.6 | 2.421 | 13.50 / 12.66 | 81.8 / 81.3 | 72.9 / 72.7 | 78.4 / 78.3 | 86.2 / 85.8 | 87.1 / 82.0 | 10.50 / 11.46 |
| tt_hot | 2.7 | 4.100 | 12.83 / 12.23 | 80.3 / 80.6 | 72.5 / 72.8 | 76.0 / 76.9 | 76.4 / 76.3 | 78.4 / 76.2 | 12.78 / 14.74 |
| tt_hot | 3.6 | 4.100 | 13.34 / 12.69 | 80.7 / 80.9 | 72.3 / 72.6 | 76.8 / 77.5 | 77.0 / 77.2 | 78.5 / 77.0 | 14.95 / 17.31 |
| ss_cold | 2.7 | 2.083 | 9.65 / 9.16 | 82.0 / 82.0 | 76.4 / 76.4 | 78.1 / 78.8 | 83.9 / 86.0 | 86.1 / 79.6 | 5.38 / 6.05 |
| ss_cold | 3.6 | 2.083 | 10.32 / 9.71 | 82.7 / 82.6 | 76.2 / 76.2 | 79.4 / 79.8 | 85.1 / 87.3 | 87.3 / 81.2 | 7.02 / 7.96 |
| ss_hot | 2.7 | 3.492 | 9.87 / 9.37 | 81.7 / 82.1 | 75.8 / 76.3 | 77.8 / 78.8 | 77.1 / 78.2 | 79.1 / 76.1 | 9.64 / 11.01 |
| ss_hot | 3.6 | 3.492 | 10.26 / 9.73 | 82.1 / 82.4 | 75.7 / 76.1 | 78.5 / 79.4 | 77.6 / 79.6 | 79.7 / 77.2 | 11.26 / 13.03 |
| ff_cold | 2.7 | 2.904 | 17.14 / 16.06 | 80.3 / 79.4 | 69.2 / 68.8 | 76.2 / 75.6 | 85.4 / 82.8 | 86.4 / 81.5 | 12.90 / 13.53 |
| ff_cold | 3.6 | 2.904 | 18.14 / 16.93 | 80.6 / 79.7 | 68.5 / 68.2 | 76.9 / 76.3 | 86.6 / 84.5 | 87.0 / 82.7 | 15.70 / 16.66 |
| ff_hot | 2.7 | 4.957 | 17.11 / 16.36 | 78.7 / 78.7 | 68.1 / 68.3 | 73.7 / 74.2 | 74.9 / 74.6 | 76.7 / 76.1 | 17.64 / 20.01 |
| ff_hot | 3.6 | 4.957 | 17.79 / 16.95 | 79.1 / 79.1 | 67.8 / 68.0 | 74.5 / 74.9 | 75.3 / 75.3 | 76.6 / 76.6 | 20.57 / 23.34 |

The extracted cell against the study's prediction (wiring and calibration), predicted / simulated:

| Corner | vdd (V) | Crossover (MHz) | PM int1 (deg) | PM int2 | PM follower |
|---|---|---|---|---|---|
| tt | 2.7 | 11.71 / 11.50 | 69.5 / 76.9 | 64.0 / 70.3 | 61.6 / 72.1 |
| tt | 3.6 | 12.26 / 12.04 | 70.1 / 77.3 | 63.8 / 69.9 | 62.8 / 72.9 |
| tt_cold | 2.7 | 11.79 / 11.33 | 69.9 / 77.2 | 64.7 / 70.5 | 61.3 / 72.5 |
| tt_cold | 3.6 | 12.59 / 12.01 | 70.5 / 77.5 | 64.4 / 70.0 | 62.7 / 73.5 |
| tt_hot | 2.7 | 11.03 / 11.59 | 68.8 / 76.7 | 63.2 / 70.1 | 61.6 / 71.7 |
| tt_hot | 3.6 | 11.49 / 12.04 | 69.4 / 77.1 | 63.0 / 69.8 | 62.7 / 72.4 |
| ss_cold | 2.7 | 8.89 / 8.70 | 71.3 / 78.5 | 68.1 / 73.9 | 62.9 / 74.0 |
| ss_cold | 3.6 | 9.53 / 9.24 | 72.3 / 79.2 | 68.1 / 73.7 | 64.8 / 75.4 |
| ss_hot | 2.7 | 7.88 / 8.91 | 71.2 / 78.7 | 66.9 / 73.8 | 65.6 / 74.2 |
| ss_hot | 3.6 | 8.21 / 9.27 | 71.8 / 79.0 | 66.9 / 73.6 | 66.7 / 75.0 |
| ff_cold | 2.7 | 16.02 / 15.12 | 67.3 / 75.2 | 59.6 / 65.9 | 59.1 / 70.1 |
| ff_cold | 3.6 | 16.99 / 15.95 | 67.8 / 75.3 | 59.0 / 65.2 | 60.0 / 70.8 |
| ff_hot | 2.7 | 15.04 / 15.41 | 66.3 / 74.2 | 58.4 / 65.2 | 58.1 / 68.3 |
| ff_hot | 3.6 | 15.67 / 15.97 | 66.9 / 74.6 | 58.2 / 64.9 | 59.2 / 69.1 |

At tt, 27 C and 2.7 V the crossover is predicted 6.1% high before the calibration, against 25%, and 1.8% high after it on the extracted cell, against 10%. The gain 0.3 V above vss is predicted 0.7 dB high, within 3 dB, and the gain 0.3 V below vdd 4.5 dB high (83.7 against 79.2 dB, on the schematic and on the extracted cell), a listed miss of `tests/test_optimise_schematic.py`. Over the fourteen points the hand equations put that gain 0 to 6.5 dB high, the least gain 0.3 V from a rail is 74.6 dB simulated against the 60 dB floor, and the quiescent current is predicted 5 to 14% low.

## Limits that hold and that do not

Simulated at the reference's current of each corner:

| Limit | Predicted, worst | Simulated, worst | Status |
|---|---|---|---|
| GBW times rc within 0.8 to 1.2 of G | 0.830 (ss_hot, 2.7 V) and 1.032 (ff_cold, 3.6 V) | 0.914 and 0.979 (extracted, estimate) | met |
| phase margin at least 55 degrees | 58.1 (follower, ff_hot, 2.7 V) | 64.9 (second integrator, ff_hot, 3.6 V, extracted) | met |
| phase margin at most 75 degrees | 72.3 (first integrator, ss_cold, 3.6 V) | 79.2 (first integrator, ss_cold, 3.6 V, extracted) | missed at 12 of 14 points |
| gain 0.3 V from a rail at least 60 dB | 74.9 dB | 74.6 dB (ff_hot, 2.7 V, extracted) | met |
| slew rate | 6.46 V/us against 3.25 V/us with the margin (ss_cold, 2.7 V) | not simulated | predicted only |
| virtual-ground ramp inside the linear range | 14.2 mV against 34.5 mV (ss_cold, 3.6 V) | not simulated | ramp term only |
| tails' headroom at least 50 mV | 74 mV (ss_cold, 2.7 V) | not simulated | predicted only |
| quiescent spread, 3 sigma at most 30% | 18.3% | not simulated here | |

The upper phase-margin limit is missed because the calibration came from a design whose hand figures were far more optimistic. A calibration refreshed from the committed design's extracted runs would lower the predicted phase margins by 0 to 3 degrees instead of 7 to 12, and the next study would then trade phase margin for current.

## Open items

A study calibrated from the committed design's own extracted runs is the next step toward the upper phase-margin limit. The virtual-ground edge term from an integrator transient is not in the study, a slew bench does not judge the slew rate, and a bias cell does not yet replace the ideal source. The study holds no limit on the input pairs' offset or noise, whose pairs are small (0.48 by 0.5 um fingers in the nmos pair), so the noise bench of the first integrator must judge the sizes when it is built.
