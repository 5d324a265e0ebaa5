# bias

`bias` makes the reference currents of `ctdsm`. A constant-gm reference whose transistor is a replica of the `ota` input pairs and whose resistor is `res_xhigh_po` sinks the bias current of each of the three `ota`, so that their input gm goes as 1/R. A loop with its own amplifier forces `fs_ratio` times `vdd`, taken from a `res_xhigh_po` divider, across a resistor equal to `r1`, which makes the DAC's full-scale current `fs_ratio` vdd / `r1`. A `res_xhigh_po` divider gives `vdd/2` to the `vcm` follower. All devices are `nfet_g5v0d10v5`, `pfet_g5v0d10v5`, `res_xhigh_po` and `cap_mim_m3_1`. The schematic is `xschem/bias.sch` with its symbol `xschem/bias.sym`, the sizes are `sizes/bias.toml`, and the replica `m1`, its ratioed twin `m2` and the resistor `r` come from `sizes/bias.reference.toml`, which the optimiser writes. `make` turns them into `build/netlist/bias.spice` and `build/gds/bias.gds`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `ib1`, `ib2`, `ib3` | input | bias current of each `ota`, sunk from its `ibias` pin |
| `ifs` | input | full-scale current of the DAC, sunk from the DAC's bias diode |
| `vmid` | output | `vdd/2` from the divider, into the `vcm` follower |
| `vdd` | supply | 2.7 V to 3.6 V |
| `vss` | supply | ground and substrate |

## Circuit

| Part | Devices | Size (W/L in um, fingers) |
|---|---|---|
| replica and its ratioed twin | `m1`, `m2` | 8.8/2 in 2 fingers, 35.2/2 in 8 fingers of the same width, common centroid with dummies |
| reference resistor | `r` | `res_xhigh_po` 1.41 by 12.295, 18.2 kOhm |
| nmos cascodes | `mc1`, `mc2` | 17.6/1, 4 fingers |
| pmos mirror and its cascodes | `mp1`, `mp2`, `mq1`, `mq2` | 16/4 and 16/1, 4 fingers |
| cascode bias | `mb1`, `mb2`, `mb3` | 8.8/2, 17.6/1 and 2/4 |
| start-up | `ms1` to `ms4`, `ms5`, `ms6`, `ms7` | 0.42/20 each, 4.4/2, 1/1 |
| `ota` bias sinks | `mo1` to `mo3` under `mt1` to `mt3` | 8.8/2 under 17.6/1 |
| DAC reference divider | `rd1` to `rd10` | ten resistors of the size of `r1`, the tap `ref` above three |
| DAC reference resistor | `rf1` to `rf4` | two strings of two resistors of the size of `r1`, in parallel |
| DAC reference amplifier | `ma0` to `ma6`, `ca` | tail 16/4, pmos pair 40/8, nmos load 8/8, second stage 4/2 on a 16/4 load, MiM 20 by 20 |
| DAC follower | `mf` | 20/2, 4 fingers |
| `vcm` divider | `rv1` to `rv8`, `cv` | eight resistors of the size of `r1`, MiM 20 by 20 from `vmid` to `vss` |

The resistors of the size of `r1` take their width and length from the loop file's `r1`, as the design parameter file does (1.41 um by 67.665 um for 100 kOhm).

`m1` is a diode at the input pairs' gm/ID and length, and `m2`, four times as wide with `r` in its source, carries the same current, so that the drop across `r` is the difference of their gate voltages. The nmos cascodes stack a diode `mc1` on `m1` and put `m2`'s drain at `m1`'s, as the optimiser's model of the reference assumes, and the pmos mirror `mp1`, `mp2` is cascoded by `mq1`, `mq2`, whose gate `vcp` is a long pmos diode `mb3` fed by a copy of the reference current. The reference current then moves by 0.08% from 2.7 to 3.6 V at tt on the extracted cell. Each sink is a copy of `m1` under a copy of `mc1`, so its drain sits at `m1`'s and it carries the reference current into the pmos diode of its `ota`.

The zero-current state is left through `ms6` and `ms7`, which pull the pmos mirror's gate `pg` and the cascode bias `vcp` low while `su` is high. `su` is pulled up by four long pmos in series (`ms1` to `ms4`, gates at `vss`) and pulled down by `ms5`, a copy of one finger of `m1`, once the reference runs. A draft that pulled `pg` alone stayed at zero current in the start-up transient, since `vcp` then rests a threshold below `vdd` and the pmos cascodes stay off. Once the reference runs, the stack draws at most 0.68 uA (ff_cold, 3.6 V) and `su` rests below 34 mV at every corner and supply on the schematic, where `tests/test_bias_cell.py` reads the stack's current and holds it under 1 uA.

The DAC reference divides `vdd` by ten units, so that the tap `ref` lies at 3/10 of `vdd` whatever the sheet resistance. The amplifier's pmos pair takes that low common mode (0.81 V at 2.7 V), and its second stage reaches the gate of `mf`, a source follower whose source `vr` is held at `ref` across `rf1` to `rf4`. The current of `mf`'s drain is `ifs`. `rf` is made of four resistors of the size of `r1` so that its mismatch is half that of one. The amplifier is compensated by the MiM capacitor `ca` between its stages.

## Hand calculation

At tt and 27 C the optimiser's model of the reference, which solves VGS1 - VGS2 = I R on the gm/ID tables with `m2`'s source at I R, gives 3.523 uA, and the schematic gives 3.454 uA (2.0% less). The weak-inversion limit UT ln 4 / R is 1.96 uA. The replica runs at a gm/ID of about 13.5 in moderate inversion, where the gate difference is larger than UT ln 4, so the limit is only a lower bound. `tests/test_bias_cell.py` holds the schematic within 20% of the table solution and above the limit.

The DAC full scale at tt and 2.7 V is 0.3 times 2.7 V over `r1`, 8.100 uA with `r1` from the kit's 2 kOhm per square and its heads (99997 Ohm), against 8.108 uA from the schematic. `tests/test_bias_cell.py` holds them within 2%.

## Benches

`bias` loads each sink and `ifs` with a pmos diode of the size of `ota`'s `mb0`, fed from a supply of its own through a meter, so that `vdd` carries the cell's own current. It prints each sink current, `ifs_ua`, the full-scale current over `fs_ratio` vdd / `r1` with `r1` a kit copy at the same corner and mismatch sample (`fs_over_nominal`), `vmid` over `vdd/2` (`vcm_over_half`) and the cell's supply current (`idd_ua`). The nominal takes `fs_ratio` and `r1`'s geometry from the design parameter file, never from the netlist under test. Its operating point skips the direct Newton iteration, because from zero that iteration can overflow the voltage coefficient of the `res_xhigh_po` body model, an error that voided 4 of 60 mismatch runs before.

`startup` ramps `vdd` and the loads' supply from 0 in 1 us and in 100 us with every node at 0, and writes the four currents. Its post script gives `startup_fast_us` and `startup_slow_us`, the time from the end of the ramp until every current stays within 1% of its final value, 0 where they settle before the ramp ends, and `startup_us`, the larger of the two. A current that ends below 0.1 uA has not started, and its time is the whole 60 us after the ramp. The transient steps are at most a hundredth of the ramp, because a 100 ns step on the 1 us ramp let Newton reach a second solution of the body model with thousands of volts across the divider, and the integration is Gear, because the trapezoidal rule rang in the meters' currents by about 1% from step to step.

## Sign-off figures

From `signoff sim signoff/ctdsm.toml bias startup -j 3` on the extracted cell at the seven corners, 2.7 and 3.6 V, and 30 mismatch samples at tt.

| Row | Limit | Worst | At |
|---|---|---|---|
| `dac_reference` | 0.98 to 1.02 | 1.0010 | ss_hot, 3.6 V |
| `dac_reference_mc` | 0.98 to 1.02, every sample | 0.9859 and 1.0151 (sigma 0.0063) | tt, 2.7 and 3.6 V |
| `vcm_error` | 0.99 to 1.01 | 1.0005 | tt, 3.6 V |
| `bias_startup` | at most 20 us | 1.67 us | ss_cold, 2.7 V, 1 us ramp |

| Corner | Sink current at 2.7 V (uA) | Study's current (uA) | Cell's supply current at 3.6 V (uA) |
|---|---|---|---|
| tt | 3.454 | 3.523 | 26.0 |
| tt_cold | 2.587 | 2.658 | 21.8 |
| tt_hot | 4.833 | 4.914 | 32.8 |
| ss_cold | 2.190 | 2.248 | 18.7 |
| ss_hot | 4.039 | 4.103 | 27.8 |
| ff_cold | 3.161 | 3.247 | 26.2 |
| ff_hot | 6.004 | 6.114 | 40.2 |

The sinks run 1.6 to 2.7% below the currents that the optimiser took for the `ota` at each corner. In the 30 mismatch samples at tt the sink currents spread with a sigma of 7.6 to 8.0%, of which 7.5% is common to the three sinks and about 2.5% lies between them, so most of it is the reference's own, from the mismatch of `m1`, `m2` and `r` against the 62 mV drop across `r` (the document Design review, finding R39). The `loop` and `iq` benches still bias `ota` from an ideal source, so that spread is in no row yet.

## GBW tracking

`loop` biases each `ota` from a `bias` cell and prints `gbw_rc_ratio`: the first integrator's GBW, read as f times the magnitude of its return ratio at a fifth of its crossover, times the RC of kit copies of `r1` and of a 20 um square unit of `c1` at the same corner over their nominal, over the loop file's design GBW G (8 MHz). The design parameter file copies G, the window and the unit's typical capacitance, 812.0 fF from the kit's capacitance per area and growth, and an AC run of the kit's unit at tt gives the same to four digits. `tests/test_loop_probe.py` runs the bench on a two-pole stand-in of 8 MHz and 55 degrees, whose crossover lies at 0.82 of its GBW, and holds the reading within 3% of 8 MHz.

From `signoff sim signoff/ctdsm.toml loop -j 4` on the extracted cells at the seven corners, 2.7 and 3.6 V:

| Corner | rc | GBW at 2.7 V (MHz) | `gbw_rc_ratio` at 2.7 V | at 3.6 V |
|---|---|---|---|---|
| tt | 0.9999 | 7.81 | 0.977 | 1.027 |
| tt_cold | 0.9999 | 7.59 | 0.949 | 1.010 |
| tt_hot | 0.9997 | 8.06 | 1.007 | 1.050 |
| ss_cold | 1.2942 | 6.19 | 1.001 | 1.078 |
| ss_hot | 1.2939 | 6.59 | 1.065 | 1.115 |
| ff_cold | 0.7493 | 9.54 | 0.893 | 0.946 |
| ff_hot | 0.7492 | 10.08 | 0.944 | 0.984 |

The row `gbw_tracking` holds 0.8 to 1.2 and is met, from 0.893 (ff_cold, 2.7 V) to 1.115 (ss_hot, 3.6 V). The phase margins of the same runs are 67.0 to 76.1 degrees (`ota_pm`, the least of the three uses), and the first integrator's runs from 81.8 to 85.5 degrees.

The sign-off's corners span RC 0.75 to 1.29 only, because ngspice drops the body temperature coefficient of `res_xhigh_po`. The same decks of `signoff sim signoff/ctdsm.toml loop --corner ss_cold` and `--corner ff_hot`, run again in ngspice with the body length of every `res_xhigh_po` of the extracted cells and of the copy of `r1` scaled by 1.17 and 0.78, gave `gbw_rc_ratio` 1.012 and 1.090 at ss, -40 C (rc 1.514, 2.7 and 3.6 V) and 0.912 and 0.955 at ff, 125 C (rc 0.585), inside the window, with `ota_pm` at least 62.5 degrees (ff, 125 C, 3.6 V). The crossings study that runs the modulator at both ends stays pending (`hyaline:build:study_crossings`).

## Quiescent current against supply

`iq_supply` biases `ota` from a `bias` cell, as `loop` does, and sweeps `vdd` from 2.7 to 3.6 V in 0.1 V steps with the output at `vdd/2` and no load. No row holds it. The plot `doc/iq_supply.svg` is written by `python3 -m hyaline_loop.benches.iq_supply LOG doc/iq_supply.svg` from the output of `signoff sim signoff/ctdsm.toml iq_supply -j 3` on the extracted cells, and shows tt, ss_cold and ff_hot.

![class-AB quiescent current against supply](iq_supply.svg)

| Corner | 2.7 V (uA) | 3.6 V (uA) |
|---|---|---|
| tt | 97.2 | 127.1 |
| tt_cold | 75.0 | 103.4 |
| tt_hot | 135.0 | 169.1 |
| ss_cold | 52.5 | 73.9 |
| ss_hot | 103.7 | 130.4 |
| ff_cold | 108.5 | 147.1 |
| ff_hot | 179.0 | 223.8 |

The current rises by 25 to 41% from 2.7 to 3.6 V. At ff_hot and 3.6 V three `ota` draw 671 uA, above the 600 uA that the specification allows the whole modulator (`ctdsm:spec:current`). `tests/test_iq_supply.py` holds the sweep's point at tt and 2.7 V within 0.5% of the `iq` bench run with its ideal source at the current that the `bias` bench reads.

The `iq` bench itself still takes the ideal source. Biased from the cell, with the record's nominals written from the same bench, the overflow of the `res_xhigh_po` body model voided 30 of its 280 mismatch runs with source stepping, 6 of 280 with a guess at the DAC reference's inputs, and 40 of the first 241 with that guess and gmin stepping in twenty fixed steps, so that change waits for an operating point that every sample reaches (the document Design review, finding R38).

## Layout

The layout is drawn from the project's primitives by the cell plan of `hyaline_loop/layout/cells.py`. The resistors stand in three arrays of `res_xhigh_po` units with a dummy at both ends: `r` alone, the divider with `rf` (order CDAABAABAABADC, where A is the seven units above `ref`, B the three below and C and D the two strings of `rf`), and the `vcm` divider (ABBAABBA). `m1` and `m2` are a ratioed pair in the order BBABBBBABB with a dummy at both ends. The cell sits in its own p guard ring and measures 58151 um2, most of it the single rows of nmos and pmos, which the placer does not fold.
