# gm/ID tables

The tables hold the small-signal behaviour of the two thick-oxide devices, `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`, over the grid below, so that the hand equations of `ota` and the optimiser can size devices by their inversion level without running ngspice. `make tables` builds them from source into `build/gmid/`.

## Sweeps

Each device, process and temperature is one ngspice run with one thread, in a folder of its own under `build/gmid/runs/`, and the 18 runs share the cores. Every length is an instance of its own on common gate, drain and bulk sources. For each VSB and VDS the run sweeps VGS with a DC analysis and writes a binary raw file, which is read through spicelib. The pfet is swept with every terminal voltage negative and its source at ground, and its table holds magnitudes.

| Axis | Values |
|---|---|
| Process | tt, ss, ff of `libs.tech/combined/sky130.lib.spice` |
| Temperature | -40, 27, 125 C |
| L | 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8 um |
| W | 5 um, one finger, drain and source diffusions 0.29 um long |
| VGS | 0 to 3.6 V in 20 mV steps |
| VDS | 0.1, 0.2, 0.4, 0.6, 0.9, 1.35, 1.8, 2.7, 3.6 V |
| VSB | 0 to 1.5 V in 0.25 V steps |

The stored capacitances add BSIM4's overlap and junction terms to its intrinsic ones, as the gm/ID starter kit does: cgg is cgg + cgso + cgdo, cgd is the magnitude of cgd plus cgdo, and cdd is cdd + capbd + cgdo. Every current and capacitance is per micrometre of width.

## Lookup

A table file is a pickled dict in pygmid's layout (`L`, `VGS`, `VDS`, `VSB`, `W` and 4-D arrays `ID`, `GM`, `GDS`, `GMB`, `CGG`, `CGD`, `CDD`, `VT`, `VDSAT`), and pygmid's `Lookup` reads it. The project's `look_up` takes the same names:

| Name | Quantity |
|---|---|
| `ID_W` | drain current per width, A/um |
| `GM_ID` | gm/id, 1/V |
| `GM_GDS` | intrinsic gain |
| `GMB_GM` | body transconductance over gm |
| `FT` | gm/(2 pi cgg), Hz |
| `CGG_W`, `CGD_W`, `CDD_W` | capacitances per width, F/um |
| `VT`, `VDSAT` | threshold and saturation voltage, V |
| `VGS` | gate-source voltage, with `GM_ID` given |

A quantity is read at a length, VDS and VSB against either VGS or gm/id. Between grid points it is interpolated at equal overdrive (each neighbouring curve is shifted by its threshold less the interpolated one), on a log scale of L, and in the logarithm for `ID_W`, `GM_GDS`, `FT` and the capacitances. gm/id is read on the branch that falls from its peak into strong inversion. A point outside the grid, or a gm/id that the curve does not reach, raises an error instead of an extrapolation.

A lookup at a length, VDS and VSB already asked for takes about 16 us, and one at a new point about 200 us, on this machine. pygmid's `look_up` takes about 330 us for any point, because it interpolates the whole table on each call.

## Accuracy

`hyaline-loop gmid --compare` holds the tables against a direct ngspice operating point of one device off every grid line. It gave:

| Device | Corner | L (um), VGS, VDS, VSB (V) | id/W ngspice (uA/um) | id/W table | Error (%) | gm/id ngspice (1/V) | gm/id table | Error (%) |
|---|---|---|---|---|---|---|---|---|
| nfet | tt, 27 C | 1.3, 1.234, 1.1, 0.3 | 4.608 | 4.639 | +0.68 | 5.608 | 5.587 | -0.37 |
| nfet | ss, -40 C | 1.3, 1.234, 1.1, 0.3 | 2.993 | 3.012 | +0.62 | 8.527 | 8.503 | -0.28 |
| pfet | tt, 27 C | 2.6, 1.567, 1.1, 0.3 | 1.519 | 1.521 | +0.16 | 3.95 | 3.952 | +0.04 |
| pfet | ss, -40 C | 2.6, 1.567, 1.1, 0.3 | 0.8898 | 0.8902 | +0.05 | 6.099 | 6.107 | +0.13 |

`tests/test_gmid.py` holds each of these within 2%. With VSB at 0.5 V steps the nfet at ss and -40 C was 8.6% off at VSB 0.3 V when interpolated at equal VGS and 3.9% off at equal overdrive, which is why the VSB grid has 0.25 V steps.

## Mismatch

The mismatch coefficients come from a Monte Carlo of single devices in the kit's `tt_mm` section at 27 C: 40 instances of each of two areas (W/L of 5/1 and 5/8 um) in one run, seeded, at VGS and VDS of 1.8 V. The threshold is the operating point's, and the current factor's share is the drain current's change less what the threshold explains, dbeta/beta = dID/ID + (gm/ID) dVt. Both coefficients are Pelgrom's for the difference of a pair, sigma(dVt) = Avt/sqrt(WL), and are written to `build/gmid/mismatch.toml` with the figure of each area. The kit's model gives each instance a threshold shift of 8.2 mV um/sqrt(WL) (nfet) and 12 mV um/sqrt(WL) (pfet) and no current-factor term, that is a pair Avt of 11.6 and 17.0 mV um, and Abeta comes out near zero. `make tables` gave, with seeds 20261223 (nfet) and 20261224 (pfet):

| Device | Avt at 5/1 (mV um) | Avt at 5/8 | Mean | Kit | Abeta, mean (% um) |
|---|---|---|---|---|---|
| nfet | 9.68 | 11.57 | 10.63 | 11.6 | 0.105 |
| pfet | 18.97 | 14.22 | 16.59 | 17.0 | 0.379 |

With 40 samples the standard error of each area's Avt is about 11%, and `tests/test_gmid.py` holds the means within 35% of the kit's figures.

## Commands

| Command | Does |
|---|---|
| `make tables` | every sweep and both mismatch runs, 30 s on 8 cores |
| `hyaline-loop gmid nfet --corner ss_cold --length 2 --vds 1.35 --vsb 0.5` | prints the table against gm/id at one point, and draws gm/id against id/W, gm/gds and fT into `build/plots/` |
| `hyaline-loop gmid --compare` | the comparison above |
