# Review table

Each finding of the design review is held by a test or a sign-off run, or stands in `signoff/pending` until the part that answers it is built. The second review's cases are in `doc/design_review.rst`.

| Finding | Subject | Covered by |
|---|---|---|
| R1 | resonator closes a positive loop | pending `hyaline:build:loop_model` (the AC resonator test comes with the loop model) |
| R2 | DAC dump moves `vcm` | `loop` measures the `vcm` follower use of `ota` and holds its margin in `pm_deg` (row `ota_pm`); the DAC that dumps into the rails is pending `hyaline:build:dac`, the divider pending `hyaline:build:bias` |
| R3 | delay bench cannot see the comparator delay | pending `hyaline:build:comparator` |
| R4 | FS and RC move by 2.6 over the corners | pending `hyaline:build:loop_model` and `hyaline:build:bias` |
| R5 | nominal values have no source a bench can read | the design parameter file `build/netlist/design.spice`, read by the `iq` post script (`tests/test_benches.py`) and held against the extracted `ota` within 5% (`tests/test_design_extracted.py`); FS and tone pending `hyaline:build:design_file_fs` |
| R6 | Monte Carlo judged at one corner | row `iq_mc` of the locked specification, run at all seven corners by `signoff run signoff/ctdsm.toml` |
| R7 | OTA sized at 2.7 V only | rows `ota_gain_low`, `ota_gain_high`, `ota_pm` and `swing_low` run at 2.7 V and 3.6 V at every corner; tables and optimiser pending `hyaline:build:gmid_tables` and `hyaline:build:optimiser` |
| R8 | two planted faults could not fail | `swing` carries the integrator load and the DAC current, and the own row `swing_low` holds the low swing; the quartered output NMOS is the entries `output_nmos_quartered_gain` and `output_nmos_quartered_swing` (see `signoff/pending` for what they catch); the fixed-ON fault pending `hyaline:build:fault_fixed_on_swap` |
| R9 | fault pass overruns CI | pending `hyaline:build:row_sndr_typical` and `hyaline:build:ci_time` |
| R10 | seven extracted transients exhaust memory | pending `hyaline:build:bench_fft` (decks save only what they measure) |
| R11 | one record per point misses the 1 dB target | pending `hyaline:build:study_jitter` |
| R12 | noise not seen by the sign-off | pending `hyaline:build:bench_noise` |
