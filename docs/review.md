# Review table

Each finding of the design review is held by a test or a sign-off run, or stands in `signoff/pending` until the part that answers it is built. The cases of the second reading of the plan are kept in Design review, second reading, in this folder.

| Finding | Subject | Covered by |
|---|---|---|
| R1 | resonator closes a positive loop | pending `hyaline:build:loop_model` (the AC resonator test comes with the loop model) |
| R2 | DAC dump moves `vcm` | `loop` measures the `vcm` follower use of `ota` and holds its margin in `pm_deg` (row `ota_pm`); the DAC that dumps into the rails is pending `hyaline:build:dac`, the divider pending `hyaline:build:bias` |
| R3 | delay bench cannot see the comparator delay | pending `hyaline:build:comparator` |
| R4 | FS and RC move by 2.6 over the corners | pending `hyaline:build:loop_model` and `hyaline:build:bias` |
| R5 | nominal values have no source a bench can read | the design parameter file `build/netlist/design.spice`, read by the `iq` post script (`tests/test_benches.py`); its currents are copied from the sizing record `sizes/ota.record.toml`, which is held against the schematic within 2% (`tests/test_record.py`) and against the extracted `ota` within 5% (`tests/test_design_extracted.py`); FS and tone pending `hyaline:build:design_file_fs` |
| R6 | Monte Carlo judged at one corner | row `iq_mc` of the locked specification, run at all seven corners by `signoff run signoff/ctdsm.toml` |
| R7 | OTA sized at 2.7 V only | rows `ota_gain_low`, `ota_gain_high`, `ota_pm` and `swing_low` run at 2.7 V and 3.6 V at every corner; tables and optimiser pending `hyaline:build:gmid_tables` and `hyaline:build:optimiser` |
| R8 | two planted faults could not fail | `swing` carries the integrator load and the DAC current, and the own row `swing_low` holds the low swing; the quartered output NMOS is the fault entries `output_nmos_quartered_gain`, `output_nmos_quartered_swing` and `output_nmos_quartered_iq` (R13); the fixed-ON fault pending `hyaline:build:fault_fixed_on_swap` |
| R9 | fault pass overruns CI | pending `hyaline:build:row_sndr_typical` and `hyaline:build:ci_time` |
| R10 | seven extracted transients exhaust memory | pending `hyaline:build:bench_fft` (decks save only what they measure) |
| R11 | one record per point misses the 1 dB target | pending `hyaline:build:study_jitter` |
| R12 | noise not seen by the sign-off | pending `hyaline:build:bench_noise` |
| R13 | quartered output NMOS can't fail the gain or swing rows | fault entry `output_nmos_quartered_iq` against row `iq_mc`, whose nominal comes from the committed sizing record and is byte-identical with and without the fault (`tests/test_record.py`), run in the fault pass of `signoff run signoff/ctdsm.toml`; the gain and swing entries stand in `signoff/pending` as misses with their attempts; the swing bench's DAC current that follows the corner and supply is pending `hyaline:build:bench_loads` |
| R14 | an own merged-finger extraction would hide the halved-resistor fault | `signoff/ctdsm.toml` names no netlist of the project's own, so every bench simulates the sign-off's Magic extraction; the fault itself pending `hyaline:build:fault_resistor_halved` |
| R15 | the open-loop step comparison could never pass | pending `hyaline:build:ci_time`, whose reason holds the per-period charge comparison |
| R16 | the virtual-ground limit missed the DAC-edge spikes | pending `hyaline:build:optimiser` (edge term from an integrator transient) and `hyaline:build:loop_model` (the rz step as a large-signal event) |
| R17 | single records set limits by chance | pending `hyaline:build:loop_model` (means of 32 records) and `ctdsm:spec:sndr` (eight seeded records of each corner before it counts as met) |
| R18 | the sign-off's corners don't see the resistor's temperature coefficient | pending `hyaline:build:loop_model` (RC span 0.59 to 1.55) and `hyaline:build:study_crossings` |
| R19 | SQNR targets above the loop's ceiling | pending `hyaline:build:loop_model`, whose reason holds the targets of 72, 70 and 65 dB |
| R20 | bias and DAC noise can use the whole noise allowance | pending `hyaline:build:bench_noise`, `hyaline:build:row_noise_bias_dac`, `hyaline:build:bias` and `hyaline:build:dac` |
