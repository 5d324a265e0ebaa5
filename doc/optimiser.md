# Optimiser

The optimiser sizes `ota` and the constant-gm reference of the `bias` cell for the loop file's design GBW G. Runs 1 to 5 below were made for the loop derived over the untrimmed RC span, G = 12 MHz. The committed sizes are those of calibration round 3 for the loop derived for the trimmed span, G = 8 MHz with the window up to 85 degrees (the document Loop model, and section Calibration rounds below). It is an optuna study over the inversion level and length of each device group, the branch currents, the Miller capacitors and the reference, judged by the hand equations of the document gm/ID tables (section OTA hand equations) at the seven corners of the specification at 2.7 V and 3.6 V. No simulator runs inside the study. `hyaline-loop size` (`make size`) runs it and writes the sizes file `sizes/ota.toml`, the reference `sizes/bias.reference.toml` and the sizing record `sizes/ota.record.toml`; `python3 -m hyaline_loop.optimise` runs the same study and writes its files to `build/optimise/` instead, for trials that are not to be committed.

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
| first integrator's virtual-ground ramp inside both pairs' linear range | slope of the loop file at the corner's rc, scaled by vdd over 3.6 V, over 2 pi times the first integrator's calibrated crossover | 3.4% | GBW error |
| first virtual ground after a DAC edge inside both pairs' linear range | the spike, the step 2 I1 over gm of `mpo` and `mno` times the calibration's edge scale, less the ramp before the edge, a third of the ramp above | 10% | the edge scale over the corners of one design and its bound on another (section Virtual-ground edge) |
| first ota's input-referred noise from 1.46 to 31.25 kHz at most 50 uV | drain noise of both pairs, the summing sources and the mirror from the noise tables, over the pairs' gm | 20% | the hand figure against a .noise run of the first integrator at tt, 2.7 V (the document gm/ID tables, section Noise) |
| tails' headroom | VDS less VDSAT of `mn3` and `mp3` | 50 mV | none measured |
| quiescent spread | 3 sigma at most 30% | none | |
| area | gate area and both Miller capacitors at most 3201 um2 | none | three `ota` in a third of the modulator's 0.2 mm2 at the hand-sized layout's 6.94 um2 of layout for each um2 of gate and MiM |

The noise limit is the first ota's share of the in-band budget of the Modulator section: about 90 uV for quantisation and device noise together at 70 dB and -6 dBFS at 2.7 V, with the shares added in power. The loop's least SQNR with its amplifiers, 73.3 dB at RC 1.1 (the loop file), leaves 62 uV of quantisation noise, `bias` and `dac` take up to 40 uV (`noise_bias_dac`), and `r1` gives 7 uV, so 51 uV remain, of which the first ota takes 50 uV. The limit is held at both supplies, though the budget grows with full scale at 3.6 V. The second integrator's noise reaches the input divided by the first integrator's gain, and the study leaves it out.

The input common-mode range is held through the operating point at mid-rail, which the hand equations solve or reject. No limit holds the input pairs' offset.

## Hand equations

The loop gain of each use is solved on five nodes: the cascode sources `fp2` and `fn2`, the output gates `gp` and `gn`, and the output, with the Miller capacitors from the output to the cascode sources and the output devices' gate-drain capacitances from their gates to the output. The nmos pair's direct half enters at `fp2`, the pmos pair's at `fn2`, and the inverting halves of both pairs reach `fn2` through the summing mirror. The mirror's input is a cascoded diode, so the gate node `x2` of `mn4` and `mn5` and the source `fn1` of `mn6` form a loop of second order, and the nmos half passes `fp1` and `x1` on its way to `x2`. `x1`, the drain of `mp6` above the mirror, is the twin of `gp` and joins `x2` through the floating source `mp8` and `mn8`. Solved at `x1`, the nmos half takes a pole at gm of `mp8` over the capacitance of `x1`, and `x2` sees that capacitance times gm plus gmb of `mn8` over gm of `mp8`. Before `x1` came in, the hand equations with each cell's own wiring and no calibration were +0.2 to +3.0 degrees optimistic on run 5's extracted cell, +3.1 to +7.4 on round 1's and +5.8 to +11.3 on round 2's, growing with the class-AB devices on `x1` (`mp8` of 7.6, 8.7 and 37.2 um) and its wiring (93 fF on round 2's layout). With it they lie -3.1 to -2.1, -3.8 to -1.9 and -3.1 to +2.7 degrees from the same runs, which `tests/test_against.py` holds within 4 degrees. An earlier form lumped the cascode sources and the gates into one node each and left the mirror out. On a design whose mirror pole lay below the crossover (5.1 MHz against 7.8 MHz) it was 8 to 10 degrees optimistic in every use.

On the committed sizes the hand equations without calibration agree with the schematic's phase margins within 1 degree at every corner and supply, with the first integrator's crossover 4.6 to 7.1% high (section Predicted against simulated).

With `--wiring` the study adds the capacitance of an extracted layout at each node. `python3 -m hyaline_loop.gmid.wiring` reads it from the wiring capacitors of an extracted `ota` and writes `sizes/ota.wiring.toml`: each signal node's capacitance to the supplies, the bias lines and the tails, and the couplings between the five nodes, where a coupling to a signal node outside them counts at both ends as capacitance to ground. The committed file is the wiring of the layout of the design before the committed one (the fourth run of the table in section Study), which carried 54 fF on `gp`, 72 fF on `fp2` and 46 fF on `x2`.

## Calibration

With `--calibration` the predicted GBW and phase margins are corrected at each corner from simulated figures of an earlier design. The GBW is scaled by the ratio of the first integrator's simulated crossover to the predicted one, and each use's phase margin is shifted by its simulated less predicted value, both the mean of the two supplies. `python3 -m hyaline_loop.optimise.against` writes the file, from `signoff sim` logs of the `loop` and `swing` benches with the ideal bias source set to the reference's current at each corner.

Calibrated against the schematic, the designs passed the schematic's limits but lost 13 to 28 degrees of phase margin on extraction at tt, far more than the hand-sized `ota` (3.7 degrees), because their small devices and Miller capacitors of 0.2 to 0.34 pF left the wiring a large share of each node. The committed calibration, `sizes/ota.calibration.toml`, is therefore taken against the extracted cell of the fourth design, with that design's wiring in the hand figures. It lowers the phase margins by 5.7 to 11.7 degrees and the GBW by 1 to 16%. On that design (cascodes of 3.11 and 10.56 um at 0.5 um) the hand equations with its wiring were 7 to 12 degrees optimistic, and on run 5 (7.8 and 26.3 um at 0.75 um) they were close, so that calibration over-corrected run 5 by 6 to 11 degrees. The node `x1` above the mirror, which the hand equations then left out, is the cause that section Hand equations gives for most of that difference.

## Virtual-ground edge

At a DAC edge the first DAC's current reverses, and the step of 2 I1 reaches the output through `c1` before the first stage answers, so the first virtual ground jumps. The hand figure of that spike is the step over the output pair's transconductance, 2 I1 / (gm of `mpo` + gm of `mno`). Before the edge the virtual ground sits on the ramp of the slope before it, on the other side of `vcm`, and after it heads for the ramp of the slope after. In the `step` bench, and in the loop at the -6 dBFS tone's peak of half full scale, the slope before is a third of the slope after, so the bench's reading `vg1_edge_mv` is the larger of the ramp after (`vg1_ramp_mv`) and the spike less a third of that ramp.

`python3 -m hyaline_loop.optimise.against` reads both from the `step` bench's lines at each corner and supply and writes the edge scale, the spike that the reading gives over the hand figure, the mean of both supplies, to the calibration's `[edge]` table. Where the ramp is the larger, the spike is hidden, and the scale is the largest that the reading allows. The study holds the spike times that scale, less a third of the ramp, inside both pairs' linear range, beside the ramp.

| Corner | Edge scale, round 2's cell | Largest scale that round 1's cell allows, 2.7 V and 3.6 V |
|---|---|---|
| tt | 5.394 | 6.54, 8.28 |
| tt_cold | 5.454 | 8.31, 10.90 |
| tt_hot | 5.376 | 5.36, 6.53 |
| ss_cold | 5.457 | 7.14, 9.56 |
| ss_hot | 5.407 | 5.09, 6.21 |
| ff_cold | 5.597 | 9.52, 12.32 |
| ff_hot | 5.409 | 5.58, 6.78 |

The runs were `signoff sim signoff/ctdsm.toml step --corner CORNER --at vdd=2.7,3.6 --at ibias_ota=CURRENT -j 4` on each extracted cell at the reference's current of each corner, and the logs are in `tests/fixtures/calibration/`. On round 1's cell the edge reading lay 0.07 to 0.49 mV under the ramp's at every point, so its spike hid, and on round 2's it lay 4.2 to 11.2 mV over it. At ss_hot and 2.7 V the two cells have nearly the same hand spike (8.86 and 8.63 mV), and round 1's reading allows a scale of at most 5.09 where round 2's gives 5.34, so the scale moves by 5% or more from one design to the next.

## Calibration rounds

Each round calibrates the study from the extracted cell of the sizes before it, with that layout's wiring, sizes again with `make size`, and runs the new cell extracted at the reference's current of each corner (`signoff sim signoff/ctdsm.toml loop swing --corner CORNER --at ibias_ota=CURRENT -j 8`). `python3 -m hyaline_loop.optimise.against SIZES LOGS --calibration ... --wiring ... --round` compares the prediction with the runs and fails unless every use's phase margin agrees within 3 degrees at every corner and supply. From round 2 on, the calibration also scales the study's quiescent spread by the largest sigma over the mismatch-free current of three 40-sample Monte Carlo runs at ss_cold, 2.7 V (seeds 0, 7 and 8, `signoff sim signoff/ctdsm.toml iq --corner ss_cold --samples 40 --seed N --at vdd=2.7 --at iq_tolerance=0.3`), and the study keeps three sigma of the scaled spread under 25%. The logs are committed in `tests/fixtures/calibration/`.

The rounds ran the `loop` bench with the ideal source. Since the bias cell, `loop` biases each `ota` from `bias` and prints the current drawn, and `against` takes that current for the prediction where a log has it, in place of `ibias_ota`.

| Round | Calibration from | Worst supply current, study | Extracted phase margin | Predicted less extracted, furthest |
|---|---|---|---|---|
| 0 | run 4's extracted cell, applied to run 5 under the loop for the trimmed span | 79.2 uA (run 5) | 57.5 to 79.7 degrees | -11.2 degrees (follower, tt_cold, 2.7 V) |
| 1 | run 5's extracted cell | 157.9 uA (ff_hot, 2.7 V) | 58.6 to 74.8 degrees | +6.6 degrees (follower, ff_hot, 3.6 V) |
| 2, not committed | round 1's extracted cell, spread 9.96% measured against 5.27% predicted | 195.8 uA (ff_hot, 2.7 V) | 54.5 to 74.1 degrees | +4.4 degrees (second integrator, ff_cold, 2.7 V) |
| 3, committed | round 2's extracted cell with the node `x1` in the hand equations, its spread (5.23% measured against 6.25% predicted) and its step bench's edge scale; the limits of noise, edge term and ramp on the crossover added | 248.7 uA (ff_hot, 2.7 V) | 66.8 to 85.5 degrees | -6.0 degrees (first integrator, ff_hot, 2.7 V) |

Rounds 1 and 2 did not converge, because the hand equations left out the node `x1` above the summing mirror, whose capacitance grew with each design's class-AB devices and wiring, so that the error the calibration carried grew too (section Hand equations). Round 2 was not committed: its second integrator's margin fell to 54.5 degrees at ff_hot and 3.6 V, under the 55 degrees of `ota_pm`. Round 3 was calibrated from round 2's cell with `x1` in the hand equations, whose shifts came to -2.4 to +2.4 degrees where round 2's had been -7.2 to -3.2, and sized with the three new limits of the study. 5000 trials met no limit set; 12,000 met it at trial 7871 (section Design).

On round 3's extracted cell every `ota` row is met at every corner: phase margins 66.8 to 85.5 degrees against at least 55, gains 0.3 V from a rail 86.4 dB and more against 60 dB, and the quiescent current within 30% in 40, 39 and 40 of 40 samples at ss_cold, 2.7 V (seeds 0, 7 and 8). The prediction is pessimistic by 1.1 to 6.0 degrees, the third round's miss of the 3 degrees asked; calibrated from its own cell the study would move by those degrees. The first integrator's crossover lies -1.3% to +17.1% from the prediction, the most at ff_cold. Two figures are out of the study's hand: the largest phase margin, 85.5 degrees (first integrator, ss_hot, 2.7 V), lies above the window's upper edge of 85 degrees, and the quiescent spread is 11.95% (seed 7), three sigma 35.9%, against 6.15% predicted, so the spread calibration of round 2's cell, which was 0.84, did not carry to round 3's, whose output pair is 840 and 212.1 um where round 2's was 299.4 and 113.85 um.

The committed calibration, `sizes/ota.calibration.toml`, is round 3's input, taken from round 2's cell, and `sizes/ota.wiring.toml` is round 2's layout. The logs of every round are in `tests/fixtures/calibration/`, with the sizes, wiring and record of rounds 1 and 2.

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

The committed sizes, calibration round 3's (12,000 trials, best trial 7871, 4892 s on 7 cores), have input pairs at 2 um with two fingers, 4.34 um wide in all (nmos) and 14.54 um (pmos), tails of 13.23 um (nmos) and 69.86 um (pmos) at 4 um, cascodes of 21.36 um and 6.54 um at 0.75 um, a summing mirror of 6.97 um at 2 um, output devices of 840 um (pmos, 168 fingers) and 212.1 um (nmos, 42 fingers) at 0.75 um, and Miller capacitors of 12.69 um a side. The reference's `m1` is 8.8 um by 2 um, `m2` four times as wide, and R is 18.2 kOhm (12.3 um long); it gives 2.248 uA at ss_cold, 3.523 uA at tt and 6.114 uA at ff_hot. The feasible region is narrow. On these sizes, with the calibration and wiring that sized them, the GBW window lies within 0.1% of its lower edge at ff_cold and 0.6% of its upper edge at ss_cold, the largest phase margin within 0.3 degrees of the upper edge less its 1.5-degree margin at ss_cold, the slew rate within 5% of its limit and the tails' headroom within 2.6 mV of 50 mV, while the edge figure (10.4 to 18.1 mV against a linear range of 46.8 to 85.0 mV), the ramp and the noise (at most 37.5 uV against 41.7 uV) have room. Trial 7871 was the first of the 12,000 to meet every limit and none after it did better, so the study has not shown that these sizes are the least current for the limits: the output pair of 840 and 212.1 um, for one, is wider than any limit asks. The study's worst supply current is 248.7 uA at ff_hot and 2.7 V, and 293.4 uA at 3.6 V, so three of these `ota` would take 880 uA against the 600 uA of the modulator's `current` row.

The rest of this section and the two after it describe run 5, sized for the loop before the trimmed span. For run 5 the study chose input pairs at 0.5 um with two fingers of 0.48 um (nmos) and 2.01 um (pmos), tails of 3.47 um (nmos) and 8.14 um (pmos) at 3 um, cascodes of 7.8 um and 26.3 um at 0.75 um, a summing mirror of 13.71 um at 2 um, output devices of 11.56 um and 39.76 um at 0.75 um, and Miller capacitors of 12.93 um a side. The reference's `m1` is 1.8 um by 0.5 um, `m2` is eight times as wide, and R is 31.3 kOhm (21.17 um long). It gives 2.083 uA at ss_cold, 3.095 uA at tt and 4.957 uA at ff_hot, and the sizes file's `ibias_ua` is the tt current, which every bench takes until `bias` exists.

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

The committed sizes, those of calibration round 3, against their extracted cell, predicted (with the wiring and the calibration) / simulated, each corner with the ideal source at the reference's current there, from the committed logs of the round (`signoff sim signoff/ctdsm.toml loop swing --corner CORNER --at ibias_ota=CURRENT -j 8`, then `python3 -m hyaline_loop.optimise.against sizes/ota.toml tests/fixtures/calibration/round3/CORNER.out ... --calibration sizes/ota.calibration.toml --wiring sizes/ota.wiring.toml`):

| Corner | vdd (V) | ibias (uA) | Crossover (MHz) | PM int1 (deg) | PM int2 | PM follower | Gain 0.3 V above vss (dB) | Gain 0.3 V below vdd |
|---|---|---|---|---|---|---|---|---|
| tt | 2.7 | 3.523 | 8.83 / 9.16 | 79.7 / 84.4 | 68.6 / 72.7 | 76.5 / 80.9 | 91.6 / 96.0 | 94.0 / 97.7 |
| tt | 3.6 | 3.523 | 9.32 / 9.67 | 79.6 / 83.8 | 67.8 / 71.6 | 76.7 / 80.7 | 92.7 / 97.2 | 95.3 / 99.1 |
| tt_cold | 2.7 | 2.658 | 8.62 / 8.89 | 80.4 / 84.6 | 69.4 / 73.1 | 77.1 / 81.1 | 95.5 / 97.8 | 97.9 / 99.4 |
| tt_cold | 3.6 | 2.658 | 9.25 / 9.55 | 80.2 / 83.9 | 68.4 / 71.7 | 77.3 / 80.8 | 96.5 / 99.2 | 99.1 / 101.1 |
| tt_hot | 2.7 | 4.914 | 9.10 / 9.49 | 79.0 / 84.1 | 67.6 / 72.2 | 75.7 / 80.6 | 86.8 / 89.9 | 88.4 / 91.2 |
| tt_hot | 3.6 | 4.914 | 9.50 / 9.90 | 78.8 / 83.6 | 66.8 / 71.2 | 75.9 / 80.4 | 87.8 / 91.0 | 89.5 / 92.3 |
| ss_cold | 2.7 | 2.248 | 7.22 / 7.13 | 83.1 / 85.4 | 74.3 / 75.9 | 79.4 / 81.5 | 94.0 / 96.4 | 96.6 / 98.2 |
| ss_cold | 3.6 | 2.248 | 7.84 / 7.78 | 83.2 / 84.7 | 73.5 / 74.7 | 80.0 / 81.4 | 95.5 / 98.2 | 98.3 / 100.0 |
| ss_hot | 2.7 | 4.103 | 7.54 / 7.65 | 81.8 / 85.5 | 72.4 / 75.5 | 78.3 / 81.9 | 87.5 / 90.9 | 89.4 / 92.3 |
| ss_hot | 3.6 | 4.103 | 7.90 / 8.04 | 81.7 / 85.0 | 71.8 / 74.6 | 78.5 / 81.7 | 88.7 / 91.8 | 90.9 / 93.4 |
| ff_cold | 2.7 | 3.247 | 9.75 / 11.40 | 78.8 / 83.5 | 64.3 / 69.4 | 76.3 / 80.3 | 95.7 / 98.5 | 97.9 / 100.3 |
| ff_cold | 3.6 | 3.247 | 10.36 / 12.13 | 78.4 / 82.7 | 63.2 / 67.9 | 76.3 / 79.8 | 96.6 / 99.8 | 99.1 / 101.6 |
| ff_hot | 2.7 | 6.114 | 10.96 / 12.01 | 76.3 / 82.3 | 62.0 / 67.9 | 73.3 / 78.9 | 82.6 / 86.4 | 84.6 / 86.8 |
| ff_hot | 3.6 | 6.114 | 11.41 / 12.49 | 76.1 / 81.7 | 61.2 / 66.8 | 73.4 / 78.7 | 83.5 / 87.5 | 85.5 / 87.9 |

The phase margins are predicted 1.1 to 6.0 degrees low, the most at ff_hot and 2.7 V (first integrator), where the round asks for 3 degrees. The crossover lies -3.6% from the prediction at tt and 2.7 V, within 10%, and up to 17.1% above it at ff_cold. The gains 0.3 V from a rail are predicted 1.5 to 4.5 dB low, and 4.3 and 3.8 dB low at tt and 2.7 V against the 3 dB asked, listed misses of `tests/test_optimise_schematic.py`. Since the bias cell, the `loop` bench prints the GBW as `gbw_rc_ratio` reads it, 0.893 to 1.115 of G on the extracted cells (the document bias, section GBW tracking).

The tables below are those of run 5, the design before the calibration rounds. Its sizes were simulated in a copy of the project with them as its sizes and sizing record, after `make all`, each corner alone with the ideal source set to the reference's predicted current there:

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

The study's supply current has grown round by round, from 79.2 uA (run 5, the loop before) to 248.7 uA at its worst point on round 3, most of it class-AB output current, and three `ota` at that current do not fit the modulator's 600 uA. The limits that bind are the GBW window over the corners, the upper phase-margin edge, the slew rate at ss_cold and the tails' headroom; a study that finds its first feasible trial at 7871 of 12,000 leaves the current far from its least, and a sampler seeded from the last round's design, or a wider window from the loop model, is the next step. The `step` bench's slew rates lie at 0.48 to 0.60 of the hand figure on round 2's extracted cell at every corner and supply, and the study holds the hand figure, so the slew limit is predicted only. A bias cell does not yet replace the ideal source. No limit holds the input pairs' offset.
