# ota

`ota` is the amplifier of both integrators and of the `vcm` follower. It is a two-stage class-AB OTA after the rail-to-rail cell of Hogervorst and Huijsing: a complementary input pair, a folded-cascode summing stage, a floating class-AB control that sets the output quiescent current, and a Miller capacitor from each output gate path to the output. All devices are thick-oxide `nfet_g5v0d10v5` and `pfet_g5v0d10v5`. The schematic is `xschem/ota.sch`, the sizes are `sizes/ota.toml`, and `make` turns both into `build/netlist/ota.spice`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `inp`, `inm` | input | non-inverting and inverting inputs |
| `out` | output | class-AB output |
| `ibias` | input | 2 uA bias current, sunk from the cell |
| `vdd` | supply | bias, input and summing stages |
| `vddo` | supply | source and well of the output PMOS `mpo` only |
| `vss` | supply | ground and substrate |

## Circuit

The bias current enters the PMOS diode `mb0`. PMOS mirrors feed the NMOS bias diode `mb4`, the two cascode bias diodes (`mc1` for the PMOS cascodes, `mc2` for the NMOS cascodes), the class-AB stacks and the PMOS tail `mp3`. The NMOS tail `mn3` mirrors `mb4`.

The NMOS pair `mn1`/`mn2` folds into the PMOS summing sources `mp4`/`mp5`, and the PMOS pair `mp1`/`mp2` folds into the NMOS mirror `mn4`/`mn5`. Cascodes `mp6`, `mp7`, `mn6` and `mn7` lead to the two high-impedance nodes `gp` and `gn`, which drive the output PMOS `mpo` and NMOS `mno`. Between the two summing branches, the floating current source `mp8`/`mn8` biases the mirror branch and the class-AB control `mp9`/`mn9` joins `gp` to `gn`. The gates of the control pair are set by the stacks `md1`/`md2` and `md3`/`md4`, so the output current follows a translinear loop through `md3`, `md4`, `mn9` and `mno` (and its PMOS twin).

The Miller capacitors `cmp` and `cmn` (20 um by 20 um MiM, 0.80 pF each at typical capacitance) run from the output to the cascode sources `fp2` and `fn2` rather than to the output gates. This keeps the right-half-plane zero out of the band of interest.

PMOS threshold on this device is high (about 1.2 V at gm/ID of 10, tt; 1.36 V at ss and -40 C), so every PMOS stacked above another has its own n-well tied to its source: `mp1`/`mp2` (`tailp`), `md2` (`pd1`), `mp8` (`x1`), `mp9` (`gp`) and `mpo` (`vddo`).

## Hand calculation

The sizes are a hand calculation on gm/ID, made before the device tables and the optimiser exist. The input pairs run in weak to moderate inversion (gm/ID near 17) at 1 um length for gm per current and offset, the mirrors and tails at 4 um for output resistance and matching, and the class-AB stacks at 2 um. The operating point below is ngspice on the schematic netlist at tt, 27 C, 2.7 V, output at `vdd/2`, and the hand figures beside it are worked from it. The `loop` and `swing` figures are from `signoff sim signoff/ctdsm.toml loop --schematic --corner tt` and its `swing` counterpart, with the bench loads below.

| Quantity | Hand | Schematic, tt, 2.7 V |
|---|---|---|
| input pair currents | 2 uA each side | mn1 2.07 uA, mp1 1.94 uA |
| input gm, both pairs | 2 x 16.6 uA/V x 2 uA = 66 uA/V | 37.7 + 32.2 = 69.9 uA/V |
| GBW, gm / (2 pi (cmp + cmn)) | 69.9 uA/V / (2 pi 1.60 pF) = 6.95 MHz | 6.80 MHz (`loop`, first integrator) |
| output quiescent current, translinear loop in strong inversion | 15.2 uA | 13.8 uA (`iq`) |
| DC gain, 0.3 V from a rail | above 100 dB | 106.3 and 111.0 dB (`swing`) |

The translinear estimate sets the gate-source sums of `md3` (W/L 2) and `md4` (W/L 4), which carry 1.97 uA, equal to those of `mn9` (W/L 3, 1.41 uA) and `mno` (W/L 15): sqrt(1.97/2) + sqrt(1.97/4) = sqrt(1.41/3) + sqrt(I/15), which gives I = 15.2 uA. Body effect raises the threshold of `md4`, whose source sits on `md3`, so the simulated current is lower.

## Sign-off figures

The extracted cell, from `signoff run signoff/ctdsm.toml` on this schematic and these sizes with the bench loads below, over the seven corners of the specification at 2.7 V and 3.6 V. The worst value and where it fell are given.

| Row | Limit | Worst | Where |
|---|---|---|---|
| `ota_gain_low` | at least 60 dB | 98.4 dB | ff_hot, 2.7 V |
| `ota_gain_high` | at least 60 dB | 101.7 dB | ff_hot, 3.6 V |
| `ota_pm` | at least 55 deg | 70.5 deg (`vcm` follower) | ff_cold, 3.6 V |
| `iq_mc` | at least 0.95 | 1 (every sample of 40 at every corner) | all |
| `swing_low` | at most 0.3 V | 0.05 V (the end of the sweep) | every corner |

The layout is 12189 um2 with 710.7 fF of extracted wiring capacitance. DRC (KLayout deck and Magic full rules), LVS and extraction are clean.

## Bench loads

The benches load `ota` with the loop of `ctdsm` at nominal RC. The build copies the loop from the loop file `sizes/ctdsm.loop.toml` into the design parameter file, and the benches read it there by the names below.

| Bench | Use | Load |
|---|---|---|
| `loop` | first integrator | `r1_ohm` from `vcm` into the virtual ground, `c1_f` from the output to it, `r2_ohm` to `vcm` and 1 pF on the output |
| `loop` | second integrator | `r2_ohm` into the virtual ground, `rz_ohm` in series with `c2_f` from the output to it, 0.3 pF on the virtual ground, `divider_ohm` to `vcm` and 0.2 pF on the output |
| `loop` | `vcm` follower | `divider_ohm` and 2 pF |
| `swing` | first integrator | `r2_ohm` to `vcm` and the first DAC's full-scale current toward the nearer rail |

The capacitances are estimates of the nets and are held until `ctdsm` is extracted.

The DAC will make its unit current from a fraction of `vdd` across a `res_xhigh_po` of the width of `r1`. `swing` therefore puts `fs_ratio` times `dac1_ratio` times `vdd` across a kit `res_xhigh_po` of `r1_w_um` by `r1_l_um` and mirrors its current into the output, so the current follows the corner and the supply. The bench prints it as `idac_ua`. The build chooses the width of 1.41 um and the length that gives `r1` at tt and 27 C from the kit's sheet resistance (2 kOhm per square) and head resistance, 67.665 um for 100 kOhm, until the resistor array sets both. `tests/test_bench_loads.py` holds the current at ff, 125 C and 3.6 V within 2% of a hand calculation from the kit's sheet resistance at that corner and requires it to exceed the current at ss, -40 C and 2.7 V.

| Corner | 2.7 V | 3.6 V |
|---|---|---|
| ss_cold | 7.04 uA | 9.39 uA |
| tt | 8.10 uA | 10.80 uA |
| ff_hot | 9.53 uA | 12.71 uA |

These currents are from `signoff run signoff/ctdsm.toml`. ngspice applies no temperature coefficient to the body of `res_xhigh_po` (hyaline-loop architecture, section Loop model), so the current at ff and 125 C is set by the low sheet resistance alone. The kit's body coefficients would give about 16 uA there at 3.6 V, and the bench does not load the output with that.

`loop` prints the least phase margin of the three uses as `pm_deg`. In the schematic run at tt and 2.7 V the second integrator, with `rz` and the virtual-ground capacitance, has 78.5 degrees against 82.4 in the first. In `signoff run signoff/ctdsm.toml` on the extracted cell the follower has the least margin at five of the seven corners, and the second integrator at ss_cold and tt_cold.

## Sizing record

The figures that the sizing step predicts are kept in `sizes/ota.record.toml`, beside the sizes. Today the record holds the mismatch-free class-AB quiescent current at each corner of the specification at 2.7 V, from ngspice on the schematic netlist. `make record` writes it and is run only when the sizes are changed on purpose. The record carries a digest of the sizes table, so a change of the sizes without a new record fails `tests/test_record.py`, as does a schematic current more than 2% from the record. The extracted cell is held within 5% by `tests/test_design_extracted.py`.

The build copies the currents from the record into the design parameter file and never simulates them, because a nominal taken from the netlist under test would move with a sizing fault. The `iq` post script holds each mismatch sample against that nominal.

| Corner | Quiescent current at 2.7 V |
|---|---|
| tt | 13.78 uA |
| tt_cold | 13.26 uA |
| tt_hot | 14.28 uA |
| ss_cold | 13.06 uA |
| ss_hot | 14.40 uA |
| ff_cold | 13.22 uA |
| ff_hot | 14.19 uA |

## Planted fault

The fault `tests/faults/output_nmos_quartered.patch` quarters the width of `mno`. Through the translinear loop this roughly halves the quiescent current, while the design parameter file stays byte-identical, so the fault entry `output_nmos_quartered_iq` is caught by `iq_mc`. In the fault pass of `.ci/run` on a clean clone, the faulted extracted cell drew 4.75 to 8.58 uA over the 40 samples of each of the seven corners, against nominals of 13.06 to 14.40 uA, and `iq_mc` read 0 at every corner.

The same fault is not caught by `ota_gain_low` or `swing_low`. With `mno` in triode at 0.3 V from `vss`, the cascoded first stage still carries most of the gain. The entries `output_nmos_quartered_gain` and `output_nmos_quartered_swing` therefore stand in `signoff/pending` with the figures of each attempt, all from the fault pass of `signoff run signoff/ctdsm.toml` on the extracted cell.

| Attempt | Load of `swing` | Least gain at 0.3 V from `vss` | Largest `swing_low` |
|---|---|---|---|
| none, design | loop file, DAC current of each corner and supply | 98.4 dB (ff_hot, 2.7 V) | 0.05 V (every corner) |
| 1 | 100 kOhm and 10 uA | 86.2 dB (ff_hot, 3.6 V) | 0.0885 V (ss_hot, 2.7 V) |
| 2 | loop file, DAC current of each corner and supply | 85.5 dB (ff_hot, 3.6 V, 12.71 uA) | 0.0786 V (ss_hot, 2.7 V, 7.05 uA) |

The larger DAC current at ff and 3.6 V took 0.7 dB more gain than the stand-in, and the smaller current at ss and 2.7 V gave back some swing. Both rows stay well inside their limits.
