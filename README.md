# hyaline-loop

hyaline-loop is a Python sizing tool for the loop and amplifiers of a continuous-time delta-sigma modulator. It is proved on one real block, `ctdsm`, a single-bit second-order active-RC modulator on the SKY130 thick-oxide devices (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`), which is sized, laid out and signed off cell by cell. The cells built so far are `ota`, the class-AB two-stage amplifier of both integrators and of the `vcm` follower (see the document ota), `comparator` (the document comparator) and `bias`, the constant-gm reference, the DAC's full-scale reference and the `vcm` divider (the document bias).

## Running it

On a fresh machine, the first command installs what is needed, builds every netlist, parameter file and layout, and runs the sign-off. The second installs what is needed and passes the tests.

```
python3 -m pip install numpy scipy optuna spicelib klayout pytest pygmid matplotlib && python3 -m pip install -e . && make signoff
python3 -m pip install numpy scipy optuna spicelib klayout pytest pygmid matplotlib && python3 -m pip install -e . && make test
```

`.ci/run` runs the test command, then `signoff run signoff/ctdsm.toml` whole on what it has just built, prints the loop table, runs the short jitter study (`make jitter-check`) and the delay study (`make delay-check`), and prints `signoff/pending`. It needs no HOME of its own.

## Tools

The project needs ngspice 45, xschem, Magic, Netgen and KLayout, the sky130A process kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` judges what the project builds: DRC, LVS and extraction of every cell, and the benches of `benches/` on the extracted netlists at every corner of the specification and over mismatch. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every figure not yet met and every part of the design not yet built.

The specification is `signoff/ctdsm.limits.toml`, a locked copy that is never edited. `signoff/ctdsm.toml` includes it and adds the project's own rows, benches and planted faults.

Every Python package that the project names (numpy, scipy, optuna, spicelib, klayout, pytest, pygmid, matplotlib) is served by PyPI here, so none is replaced. pygmid, the Python port of the gm/ID starter kit, reads the project's gm/ID tables, which are stored in its layout, and a test holds its `look_up` against the project's. The project does its lookups with its own `look_up` under pygmid's quantity names, because pygmid's extrapolates past the grid without an error and interpolates the whole table on every call, about a millisecond, where the optimiser needs tens of microseconds. matplotlib draws the gm/ID plots. `pip install -e .` installs the project itself, which puts the command `hyaline-loop` on the PATH. For that install pip fetches the build backend that `pyproject.toml` names (setuptools, with wheel).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | schematics and symbols |
| `sizes/` | device sizes of each cell, the sizing record of the figures they are predicted to give, and the loop file |
| `hyaline_loop/loop/` | the loop model: NTF, CT coefficients, the edge-timed simulator, the RC span, the loop derived with its amplifiers and their window, and the slew limits (see the document Loop model), and the jitter study's DT error-mapping model and its loops, each a state-space model or the `ctdsm` circuit (see the document Jitter study) |
| `hyaline_loop/gmid/` | the gm/ID tables and the drain-noise tables of both devices, their lookup and mismatch coefficients, and the hand equations of `ota` (see the document gm/ID tables) |
| `hyaline_loop/optimise/` | the optuna study that sizes `ota` and its constant-gm reference on the hand equations, `hyaline-loop size`, which writes its sizes into `sizes/`, and the comparison with `signoff sim` (see the document Optimiser) |
| `hyaline_loop/blocks/` | numeric netlists, the sizing record and the design parameter file |
| `hyaline_loop/layout/` | layout primitives, cells and the guard-ring check |
| `benches/` | ngspice decks and their post scripts |
| `signoff/` | specification, sign-off configuration and the pending list |
| `tests/` | tests, with project-written inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design notes, study reports and the table of the design review |

`make` writes the netlists `build/netlist/ota.spice`, `build/netlist/comparator.spice` and `build/netlist/bias.spice`, `build/netlist/design.spice` and the layouts of the three cells in `build/gds/`. `make extract` writes the extracted netlists that signoff simulates in `build/extracted/`. The design parameter file copies its nominal quiescent currents from the committed sizing record `sizes/ota.record.toml` and the loop at nominal RC from the committed loop file `sizes/ctdsm.loop.toml`, adds the nominal full scale at each supply, the tone frequency and the geometry of `r1`, and simulates nothing. The `loop` and `swing` benches take their loads from it. `make size` (`hyaline-loop size`) runs the optimiser's study (82 minutes on 7 cores) and rewrites `sizes/ota.toml`, the reference `sizes/bias.reference.toml` and the sizing record, whose quiescent currents it takes from mismatch-free runs of the schematic; it reads the calibration `sizes/ota.calibration.toml` and the layout's wiring `sizes/ota.wiring.toml`, and writes nothing when an input is missing or garbled or no trial meets every limit. `make record` rewrites the record's currents from the schematic after the sizes are changed by hand, keeping the study's predicted figures when the sizes are those it wrote. Both are run only when the sizes are changed on purpose. `make loop` (`hyaline-loop loop`) rewrites the loop file, which takes about 17 minutes on 8 cores, and is run only when the loop model changes. `hyaline-loop loop --table sizes/ctdsm.loop.toml` prints the committed loop without simulating.

`make jitter` runs the whole jitter study and writes its report `doc/jitter-study.md`: four loops (`ctdsm`, `ctdsm` with both NTF zeros at DC, and Architectures A and B of the reference's Table III), four DAC pulse shapes, independent and accumulated jitter, seven jitter levels (158 s on 8 cores). `make jitter-check` runs three levels of each shape and kind on `ctdsm` and the largest on each other loop (39 s), and fails where a figure differs from the committed report by more than 0.05 dB or where a miss of the DT model against the simulator is not listed in `signoff/pending`.

`make delay` runs the comparator delay study and writes its report `doc/delay-study.md`: the three cases of the Cherry, Snelgrove and Schvan letter on the edge-timed simulator with the delay model d0 + d1/|v|^x1, and the input level below which the `ctdsm` comparator would miss its retiming edge (10 s on 8 cores). `hyaline-loop delay --table FILE` fits d0, d1 and x1 to a CSV table of delay against input (header `input_v,delay_s`) and shows the retiming for them. `make delay-check`, which CI runs, prints the three cases beside the letter's figures and fails where one differs from the committed report by more than 0.05 dB or where the SNR does not fall from each case to the next without a row in `signoff/pending`.

`make tables` (`hyaline-loop gmid --tables`) sweeps both thick-oxide devices in ngspice at tt, ss and ff and at -40, 27 and 125 C, reads the binary raw files through spicelib and writes one table a device and corner to `build/gmid/`, with the mismatch coefficients of a 40-sample Monte Carlo in `build/gmid/mismatch.toml` (30 s on 8 cores, 18 sweep runs and 2 mismatch runs, one thread each), and runs .noise on the same devices for one drain-noise table a device and corner in `build/gmid/noise/` (18 more runs, 24 s on 6 cores). `hyaline-loop gmid nfet --corner ss_cold --length 2` prints a table against gm/id at one length and corner and draws gm/id against id/W, gm/gds and fT into `build/plots/` (see the document gm/ID tables).

## Time

A clean clone's `.ci/run` with an empty HOME took 53 minutes on this machine, which has 8 cores and 23 GiB, at the landing of the `iq_supply` bench. Of that, the tests took 7 minutes, the sign-off's spec check 981 s and its fault pass 1656 s, most of it the `swing` bench of the two quartered-output-nmos faults on the extracted `ota` of calibration round 3, one corner after another. CI must end within 60 minutes.
