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

## Noise

The noise tables hold the drain-current noise of the same two devices at every process and temperature, for the hand noise figures. `make tables` builds them into `build/gmid/noise/` with `hyaline_loop.gmid.noise`, one ngspice run a device, process and temperature, the 18 runs sharing the cores. Every length of the grid above is an instance of its own at VDS 0.9 V and VSB 0, its drain held by a controlled source of 1 S, which adds no noise, so that the noise voltage of the drain in V/rtHz is the noise current of the drain in A/rtHz. VGS steps from 0.3 to 2.7 V in 50 mV steps, and at each step the run prints ID and gm of the operating point and the noise spectrum of each length at four points a decade from 10 Hz to 1 GHz. Flicker and thermal noise are not split, so a figure is integrated over the spectrum.

Devices in parallel add their noise powers as they add their currents, so a table keeps Sid/ID against gm/ID, length and frequency, which holds for any width at the same gm/ID and length. A lookup reads gm/ID on the branch that falls from its peak, interpolates the logarithm of Sid/ID linearly in gm/ID and in the logarithm of frequency, and multiplies by the device's current. A length off the grid, a gm/ID that the curve does not reach, or a frequency outside the spectrum raises an error. The 18 runs took 24 s on six cores.

`tests/test_gmid_noise.py` holds the table against a direct .noise run of a device twice as wide in two fingers (W 10 um, L 1.5 um, tt, 27 C) at VGS 1.023 V, between the grid's points, at 10 kHz, where flicker and thermal noise are both in the figure: the lookup gave 0.997 of the direct run's 2.54e-22 A2/Hz, and the test allows 10%.

## OTA hand equations

`hyaline_loop.gmid.ota` gives the figures of `ota` at one corner and supply from the tables, for the sizes of `sizes/ota.toml`, a bias current, the loads of the `loop` and `swing` benches and the corner's MiM capacitance. It runs no simulator. The circuit is the one of the document ota, section Circuit.

### Operating point

The bias diodes `mb0` and `mb4` are solved at the bias current and its copy. Each branch that they feed (`mb1`, `mb2`, `mb3`, `mb5`, `mb6`) is read at the VDS that the diode at its drain leaves it, so the class-AB stacks and the cascode bias follow the supply. The tails, the folding sources `mp4` and `mp5` and the mirror `mn4` and `mn5` are read at their own VDS. The pairs, the cascodes and the gates of the output pair are then solved again on the node voltages of the pass before, until no node moves by more than 1 mV. A VGS at a given current is found by a Newton step on ln(ID) and a secant, because the tables hold ln(ID) piecewise linear in VGS. Both halves of each pair and of the summing stage are taken as matched.

The class-AB control holds VGS(md3) + VGS(md4) = VGS(mn9) + VGS(mno) and VSG(md1) + VSG(md2) = VSG(mp9) + VSG(mpo). `mn9` and `mp9` share the current of `mp7`, and the currents of `mno` and `mpo` differ by the load current. These four equations are solved by Newton for the gate voltages of `mno` and `mpo`. `md4` is read at the VSB that `md3` gives it and `mn9` at the gate voltage of `mno`, which is the body effect that makes the square-law estimate of the document ota (section Hand calculation) high. `md2`, `mp9` and `mpo` have their wells tied to their sources. The quiescent current is that of `mpo` with the output at `vdd/2` and no load current, as the `iq` bench measures it.

### Figures

| Figure | Equation |
|---|---|
| Input gm | gm/ID of `mn1` and of `mp1` at half of each tail current, times that current |
| GBW | (gm_n + gm_p) / (2 pi (Cmp + Cmn)) |
| MiM capacitance | Ca (W + dW)(L + dW), with Ca and dW the kit's `sw_cap_mim_ca` and `sw_cap_mim_dw` at the corner's cap corner |
| DC gain | the pairs' currents into the two gate nodes, times the output stage, as below |
| Second pole | the lower root of the upper terms of the three-node model below |
| Phase margin | 180 degrees plus the phase of the return ratio at its last unity crossing |
| Slew rate | (I_tail,n + I_tail,p) / (Cmp + Cmn) in both directions, while the fold current exceeds the nmos tail |
| Thermal noise | sqrt(4 k T sum(2 n gamma gm)) / (gm_n + gm_p) over the pairs, `mp4` and `mp5`, and `mn4` and `mn5` |
| Noise in band | sqrt of the integral from 1.46 to 31.25 kHz of sum(2 Sid) / (gm_n + gm_p)^2 over the same devices, Sid from the noise tables at each device's gm/ID, length and current |
| Linear range | the differential input at which a pair's transconductance has fallen to 90% |
| Excursion | an integrator's output slope / (2 pi f_c), f_c the crossover of its loop gain |
| Spike at a DAC edge | the first DAC's step 2 I1 / (gm of `mpo` + gm of `mno`) |
| Tail headroom | VDS of each tail less its VDSAT |

For the DC gain, the nmos pair drives half of its current into `gp` and the other half, through the mirror, out of `gn`, and the pmos pair drives all of its current out of `gn`. Each gate node is loaded by its cascode, gds (gds_fold + gds_pair) / (gm + gmb + gds + gds_fold + gds_pair), and the two are joined by `mp9` and `mn9`. The output stage turns the two gate voltages into gm_po v(gp) + gm_no v(gn) into gds_po + gds_no and the load resistor. At 0.3 V from a rail the class-AB loop is solved again with the output carrying the DAC current and the load resistor's current, and the output pair and the cascodes are read at their new bias. The load is that of the `swing` bench, `r2_ohm` to `vcm` and the first DAC's full scale toward the nearer rail.

For the loop gain the ota is folded into three nodes, which are the cascode sources `fp2` and `fn2` with conductance gm + gmb of `mp7` and `mn7`, the two gate nodes, and the output, with Cmp + Cmn from the output to the cascode sources. Each use of the `loop` bench loads the output with its network and returns part of the output to the inverting input. The first integrator has `r1_ohm`, `c1_f`, `r2_ohm` and 1 pF. The second has `r2_ohm`, `rz_ohm` in series with `c2_f`, 0.3 pF on the virtual ground, `divider_ohm` and 0.2 pF. The follower has `divider_ohm` and 2 pF. The pairs add (Cgg + Cgd)/2 to the virtual ground. The net capacitances are read from the `loop` deck. The crossing is found by bisection downward from 64 times the GBW. On the committed sizes the two upper poles form a complex pair, and the second pole given is its magnitude.

The noise factor n gamma is EKV's n (1/2 + 2q/3) / (1 + q), with n UT the inverse of the peak of gm/ID over VGS and 1 + q that peak over the device's gm/ID. It gives 2qI in weak inversion and 2n/3 in strong inversion. The cascodes add little, and the noise current of the class-AB control circulates between the gate nodes. For the linear range each side of a pair carries q^2 + q and sits at 2q + ln q over n UT, so at a fixed tail the pair's transconductance goes as 2 q1 q2 / (q1 + q2). This gives 0.644 n UT in weak inversion and 0.509 of the overdrive in strong inversion. The slew rate assumes that the gate nodes hold still while the output slews, so `mp7` and `mn7` carry equal currents. When the fold current is below the nmos tail, `mp6` runs dry as the output falls and the falling rate drops to the fold current over Cmp.

### Against sign-off

`python3 -m hyaline_loop.gmid.ota --against tests/fixtures/ota_signoff.toml` prints the hand figures beside those of `signoff sim signoff/ctdsm.toml loop swing iq --schematic` on the committed sizes. The quiescent current comes from a mismatch-free run, `signoff sim signoff/ctdsm.toml iq --schematic --samples 0 --at vdd=2.7,3.6 --at iq_tolerance=0.3`. Each cell is hand / sign-off. The GBW of sign-off is the first integrator's crossing (`ugf_hz`). The gains 1.3 V from a rail are the `swing` points nearest mid-rail.

| Corner | vdd (V) | GBW (MHz) | Gain 1.3 V above vss (dB) | Gain 1.3 V below vdd | Gain 0.3 V above vss | Gain 0.3 V below vdd | Iq (uA) | PM first integrator (deg) | PM second integrator | PM follower |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.7 | 6.75 / 6.80 | 109.1 / 108.4 | 111.5 / 111.1 | 105.2 / 106.3 | 109.1 / 111.0 | 15.08 / 13.78 | 84.7 / 82.5 | 80.5 / 78.6 | 81.5 / 79.2 |
| tt | 3.6 | 7.02 / 7.07 | 110.9 / 110.5 | 114.0 / 113.8 | 105.3 / 107.2 | 109.3 / 111.6 | 16.56 / 15.08 | 84.8 / 82.4 | 80.4 / 78.3 | 81.7 / 79.2 |
| ff_cold | 2.7 | 9.45 / 9.71 | 112.9 / 111.3 | 114.9 / 114.4 | 110.5 / 110.1 | 113.1 / 114.7 | 14.77 / 13.22 | 82.6 / 80.4 | 76.6 / 74.7 | 78.4 / 75.8 |
| ff_cold | 3.6 | 9.86 / 10.15 | 115.4 / 113.8 | 117.4 / 117.1 | 111.1 / 111.3 | 113.5 / 115.8 | 16.67 / 14.70 | 82.9 / 80.2 | 76.4 / 74.2 | 78.9 / 75.7 |

`tests/test_gmid_ota.py` holds these at tt and at ff_cold, where `ota_pm` has its least margin, with GBW and the quiescent current within 15%, the gains 1.3 V from a rail within 3 dB and 0.3 V from a rail within 6 dB, and each phase margin within 10 degrees. Over all fourteen corners and supplies that the command prints, the hand GBW lies within 3.4% of sign-off, the gains within 1.6 dB 1.3 V from a rail and within 3.1 dB 0.3 V from a rail, and the phase margins 1.2 to 3.5 degrees above. The hand gain 0.3 V below vdd is low at every corner, by 1.5 to 3.1 dB. The quiescent current is 2% to 13% high. Most of that comes from the tables, which are swept at one finger width of 5 um. The kit's models are binned in width, and a device of 4 um fingers (`md1`, `md2`) needs 7 mV more VSG at the same current density than the table gives, while one of 6 um fingers (`mp9`, `mpo`) needs 4.5 mV less, so the pmos side of the translinear loop runs strong. The 1 um cascode bias diodes `mc1` and `mc2` are 50 mV and 42 mV off, which moves the cascode sources but hardly the figures above.

The planted fault `output_nmos_quartered` gives 85.2 dB 0.3 V above vss at ff_hot and 3.6 V by hand, where the fault pass of sign-off gave 85.5 dB (the document ota, section Planted fault).

### Virtual-ground excursion

The excursion once took the GBW, gm over the Miller capacitors, where the crossover of the first integrator's loop gain now stands. On the sizes of calibration round 1 the GBW is about 1.5 times that crossover (15.1 MHz against 10.2 MHz by hand at tt, 3.6 V), and with it the hand ramp was 58% under the `step` bench's (22.3 against 35.2 mV at tt, 3.6 V), where with the crossover it agrees within the 15% of `tests/test_step_bench.py`. The table below is from the hand-sized design, the loop derived over the untrimmed span and the GBW: at 3.6 V that loop's largest output slope, 2.09 V/us at RC 0.59, moved the virtual ground by more than the nmos pair's linear range at every corner.

| Corner | Excursion at 3.6 V (mV) | Linear range, nmos pair (mV) | Linear range, pmos pair (mV) |
|---|---|---|---|
| tt | 47.3 | 36.7 | 42.6 |
| ss_hot | 68.2 | 48.0 | 52.9 |
| ff_cold | 33.7 | 29.2 | 35.9 |
| ff_hot | 52.8 | 47.4 | 52.5 |

These figures are from `python3 -m hyaline_loop.gmid.ota`, which prints every figure at every corner and supply, with the slope scaled to the supply; it now biases each corner at the reference's current of `sizes/bias.reference.toml`, where it then took the sizes file's one current. The slope of RC 0.59 belongs to ff and 125 C in silicon, and taking it at every corner follows the optimiser's slew limits.

### Time

An evaluation at one corner and supply takes 16 to 21 ms the first time and 3 to 4 ms when repeated, by the timing line of `python3 -m hyaline_loop.gmid.ota --against tests/fixtures/ota_signoff.toml` (mean of the fourteen) over several runs on this machine. It makes several hundred table look-ups, most of them at a length, VDS and VSB that the table has not yet seen (section Lookup), and these set the time.

## Commands

| Command | Does |
|---|---|
| `make tables` | every sweep and both mismatch runs, 30 s on 8 cores |
| `hyaline-loop gmid nfet --corner ss_cold --length 2 --vds 1.35 --vsb 0.5` | prints the table against gm/id at one point, and draws gm/id against id/W, gm/gds and fT into `build/plots/` |
| `hyaline-loop gmid --compare` | the tables against direct operating points, section Accuracy |
| `python3 -m hyaline_loop.gmid.ota --against tests/fixtures/ota_signoff.toml` | the hand equations at every corner and supply beside sign-off, section OTA hand equations |
