# Review table

Each finding of the design review is held by a test or a sign-off run, or stands in `signoff/pending` until the part that answers it is built. The cases of the second reading of the plan are kept in Design review, second reading, in this folder.

| Finding | Subject | Covered by |
|---|---|---|
| R1 | resonator closes a positive loop | `tests/test_loop_spice.py` runs the resonator of the loop file in ngspice `.pz`; the reversed divider gives real poles and fails the check, and ngspice agrees with the loop model's eigenvalues; the poles lie 6.57% off the imaginary axis against 2%, a listed miss in pending `hyaline:study:resonator_damping` (Loop model, Resonator damping) |
| R2 | DAC dump moves `vcm` | `loop` measures the `vcm` follower use of `ota` and holds its margin in `pm_deg` (row `ota_pm`); the DAC that dumps into the rails is pending `hyaline:build:dac`, the divider pending `hyaline:build:bias` |
| R3 | delay bench cannot see the comparator delay | pending `hyaline:build:comparator` |
| R4 | FS and RC move by 2.6 over the corners | the loop model chooses the NTF over RC 0.59 to 1.55 with FS a fraction of vdd (`make loop`, the loop file, held by `tests/test_loop_file.py`), with stability, swing and overload recovery at every point; the DAC reference is pending `hyaline:build:bias` |
| R5 | nominal values have no source a bench can read | the design parameter file `build/netlist/design.spice`, read by the `iq` post script (`tests/test_benches.py`) and by the `loop` and `swing` benches; its currents are copied from the sizing record `sizes/ota.record.toml`, which is held against the schematic within 2% (`tests/test_record.py`) and against the extracted `ota` within 5% (`tests/test_design_extracted.py`); its loop values, nominal FS at 2.7, 3.3 and 3.6 V and tone frequency come from the loop file `sizes/ctdsm.loop.toml`, and the build fails without a readable loop file (`tests/test_bench_loads.py`) |
| R6 | Monte Carlo judged at one corner | row `iq_mc` of the locked specification, run at all seven corners by `signoff run signoff/ctdsm.toml` |
| R7 | OTA sized at 2.7 V only | rows `ota_gain_low`, `ota_gain_high`, `ota_pm` and `swing_low` run at 2.7 V and 3.6 V at every corner; tables and optimiser pending `hyaline:build:gmid_tables` and `hyaline:build:optimiser` |
| R8 | two planted faults could not fail | `swing` carries the integrator load and the DAC current, and the own row `swing_low` holds the low swing; the quartered output NMOS is the fault entries `output_nmos_quartered_gain`, `output_nmos_quartered_swing` and `output_nmos_quartered_iq` (R13); the fault entry `fixed_on_swap` makes the DT model start each fixed-ON pulse at the previous falling edge while the simulator keeps the fixed on-time, both read one seeded list of edge errors, and `make jitter-check` fails on the fixed-ON points |
| R9 | fault pass overruns CI | pending `hyaline:build:row_sndr_typical` and `hyaline:build:ci_time` |
| R10 | seven extracted transients exhaust memory | pending `hyaline:build:bench_fft` (decks save only what they measure) |
| R11 | one record per point misses the 1 dB target | the loop model judges every point on the mean of 32 records (`tests/test_loop_file.py`); the jitter study averages 32 records of 4096 at every point, seven points a shape and kind in the report and three in CI (`make jitter-check`, the document Jitter study) |
| R12 | noise not seen by the sign-off | pending `hyaline:build:bench_noise` |
| R13 | quartered output NMOS can't fail the gain or swing rows | fault entry `output_nmos_quartered_iq` against row `iq_mc`, whose nominal comes from the committed sizing record and is byte-identical with and without the fault (`tests/test_record.py`), run in the fault pass of `signoff run signoff/ctdsm.toml`; the swing bench's DAC current follows the corner and supply through a `res_xhigh_po` copy of `r1`, held against a hand calculation at ff, 125 C and 3.6 V and shown larger there than at ss, -40 C and 2.7 V (`tests/test_bench_loads.py`), though it reads 12.7 uA there where silicon would draw about 16 uA, because ngspice drops the body's temperature coefficient (R18); the gain and swing entries stand in `signoff/pending` as misses with attempts 1 and 2 |
| R14 | an own merged-finger extraction would hide the halved-resistor fault | `signoff/ctdsm.toml` names no netlist of the project's own, so every bench simulates the sign-off's Magic extraction; the fault itself pending `hyaline:build:fault_resistor_halved` |
| R15 | the open-loop step comparison could never pass | pending `hyaline:build:ci_time`, whose reason holds the per-period charge comparison |
| R16 | the virtual-ground limit missed the DAC-edge spikes | the rz step runs as a large-signal event with slewing and tanh input pairs, 0.51 dB of cost in the loop file (`make loop`); the edge term from an integrator transient pending `hyaline:build:optimiser` |
| R17 | single records set limits by chance | every comparison of the loop model uses the mean of 32 records, and the search scores on a seed of its own (Loop model); eight seeded records of each corner before `ctdsm:spec:sndr` counts as met stay in its pending row |
| R18 | the sign-off's corners don't see the resistor's temperature coefficient | the loop model keeps RC 0.59 to 1.55 (`make loop`); the crossings study pending `hyaline:build:study_crossings` |
| R19 | SQNR targets above the loop's ceiling | the targets of 72, 70 and 65 dB are the loop model's, and the points short of them after three attempts stand in pending `hyaline:study:loop_sqnr_rc0p75`, `hyaline:study:loop_sqnr_rc1` and `hyaline:study:loop_sqnr_rc1p29`, held against the loop file by `tests/test_loop_file.py` |
| R20 | bias and DAC noise can use the whole noise allowance | pending `hyaline:build:bench_noise`, `hyaline:build:row_noise_bias_dac`, `hyaline:build:bias` and `hyaline:build:dac` |
