# comparator

`comparator` is the one-bit quantizer of `ctdsm`. A StrongARM latch decides on the rising clock edge, a NOR SR latch holds the decision on the named net `decision` while the StrongARM resets, and a retiming latch that is open while `clk` is low passes the decision to `dout` and `doutb` on the falling edge. The DAC pulse therefore starts half a period after sampling whatever the decision time. All devices are thick-oxide `nfet_g5v0d10v5` and `pfet_g5v0d10v5` at the shortest length, 0.5 um. The schematic is `xschem/comparator.sch`, the sizes are `sizes/comparator.toml`, and `make` turns both into `build/netlist/comparator.spice` and `build/gds/comparator.gds`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `inp`, `inm` | input | compared inputs, `dout` high when `inp` was above `inm` at the rising edge |
| `clk` | input | 4 MHz clock at full supply swing, deciding on the rising edge and retiming on the falling edge |
| `dout`, `doutb` | output | retimed decision and its complement |
| `vdd` | supply | 2.7 V to 3.6 V |
| `vss` | supply | ground and substrate |

## Circuit

| Part | Devices | Size (W/L in um, fingers) |
|---|---|---|
| tail | `mt` | 4/0.5 |
| input pair | `m1`, `m2` | 8/0.5, 2 fingers each, common centroid with dummies |
| nmos cross-coupled pair | `m3`, `m4` | 2/0.5 |
| pmos cross-coupled pair | `m5`, `m6` | 6/0.5, 2 fingers each, common centroid with dummies |
| reset switches | `mr1` to `mr4` | 1/0.5 |
| output buffers | `mbn1`, `mbp1`, `mbn2`, `mbp2` | 1/0.5 and 2/0.5 |
| NOR SR latch | `mln1` to `mln4`, `mlp1` to `mlp4` | 1/0.5 and 2/0.5 |
| clock inverter | `mcn`, `mcp` | 1/0.5 and 2/0.5 |
| retiming latch and output inverters | `mtn1`, `mtn2`, `mtp1`, `mtp2`, `mfn1`, `mfn2`, `mfp1`, `mfp2`, `mon1`, `mon2`, `mop1`, `mop2` | 1/0.5 and 2/0.5 |

While `clk` is low the reset switches pull `outp`, `outm`, `na` and `nb` to `vdd`. When `clk` rises, the tail `mt` turns on and the input pair discharges `na` and `nb` at rates set by the inputs, until the cross-coupled pairs regenerate the difference to full swing. A higher `inp` pulls `outm` low, so `outp` stays high.

Each StrongARM output drives one inverter of equal size, so both outputs see the same load whatever state the SR latch holds. A probe whose outputs drove a NAND SR latch directly kept its previous decision for inputs up to 10 mV at tt, because the latch's state loads the two outputs unequally. The inverters give `set` and `rst`, both low during reset, and the NOR latch sets `decision` high on `set`. The retiming latch is a clocked inverter from `decisionb` into `held`, open while `clk` is low, with a clocked keeper from `doutb` closed while `clk` is high. `doutb` is the inverse of `held` and `dout` the inverse of `doutb`.

The pmos cross-coupled pair is 6 um in two fingers because the kit's model of `pfet_g5v0d10v5` at 0.5 um with 2 um fingers stops ngspice with a negative pclm. The nmos cross-coupled pair sits on the drains of the input pair, so its two devices share no source and the matched-pair primitive cannot draw them in common centroid.

## Layout

The layout is drawn by `hyaline_loop.layout.cells` with the plan for `comparator`: the input pair and the pmos cross-coupled pair are matched pairs in ABBA order with a dummy at each end, every other device has the fewest fingers its size allows, and the cell sits in its own substrate guard ring. Every port and the net `decision` are labelled on metal 2. Magic's extraction lists 45 devices, the 37 of the schematic with the extra fingers and the four dummies, and 126 capacitors. The area is 4,923 um2.

The router does not keep the two halves of the latch alike. In the extracted cell `clk` couples 1.59 fF onto `outm` and 0.86 fF onto `outp`, and `nb` carries 1.4 fF more than `na`. The mismatch-free trip point therefore lies 0.75 to 7.1 mV from zero at `vdd/2` and about 40 mV at `vdd/2` + 1 V.

## Delay bench

The `delay` bench (`benches/delay.sp`, post script `benches/delay.py`) runs the cell on the 4 MHz clock with 50 fF on each output. One decision prepares the SR latch in the opposite state, and the measured decision follows one period later, so `decision` always moves. The bench first finds the trip point after a high and after a low decision by bisection, 20 steps over plus and minus 50 mV. The delays are then taken at overdrives beyond those trip points from 10 uV to 100 mV, three a decade, with both signs, and with the input common mode at `vdd/2` and 1 V above and below it. The tolerances are reltol 1e-5 and vntol 1 nV, because with ngspice's defaults the trip point of the schematic at tt lay 60 uV off, where the tighter settings agree within 2 uV.

| Figure | Meaning |
|---|---|
| `delay_10uv_ns`, `delay_1mv_ns` | delay from the rising clock edge to `decision` at 10 uV and 1 mV, worst sign and common mode, or 125 ns where a common mode gave no decision in the half period |
| `delay_10uv_centre_ns`, `delay_1mv_centre_ns` | the same at `vdd/2` only |
| `retime_ns` | delay from the falling clock edge to `dout`, worst point |
| `hysteresis_mv` | trip point after a low decision less that after a high one, largest magnitude over the common modes that decide |
| `offset_uv` | mean of the two trip points, largest magnitude |
| `kickback_inp_fc`, `kickback_inm_fc` | charge drawn from each input between the rising and the falling edge, 1 mV at `vdd/2` |
| `d0_ns`, `d1`, `x1` | d0 + d1/\|v\|^x1 fitted by `hyaline_loop.loop.delay.fit` to the mean of both signs at `vdd/2`, d1 in s V^x1 |
| `fit_misfit_pct` | largest distance of a measured delay from the fitted model |
| `undecided_common_modes` | common modes at which the trip point search ended at its limit |

The own row `regeneration` holds `delay_10uv_ns` under 124 ns, half the period less the retiming setup of 1 ns that the delay study takes, and `hysteresis` holds `hysteresis_mv` under 1.95 mV. That limit is the hysteresis that cost the loop derived over the untrimmed RC span 0.5 dB of mean SQNR on 32 records at 2.7 V (`python3 -m hyaline_loop.loop.hysteresis`: 70.46 dB without hysteresis, 69.90 dB at 2 mV). The loop derived for the trimmed span tolerates more, 24.1 mV for the same 0.5 dB from the same command, and the row keeps 1.95 mV. Both rows run at 2.7 and 3.6 V at every corner.

## Delay against input

Worst of both signs at `vdd/2`, 3.3 V, extracted cell (`signoff sim signoff/ctdsm.toml delay --corner tt,ss_cold,ff_hot --at vdd=3.3`).

| Overdrive | tt (ns) | ss_cold (ns) | ff_hot (ns) |
|---|---|---|---|
| 10 uV | 2.194 | 2.039 | 2.489 |
| 22 uV | 2.106 | 1.965 | 2.383 |
| 46 uV | 2.028 | 1.893 | 2.292 |
| 100 uV | 1.946 | 1.819 | 2.196 |
| 220 uV | 1.863 | 1.744 | 2.097 |
| 460 uV | 1.785 | 1.674 | 2.006 |
| 1 mV | 1.703 | 1.601 | 1.910 |
| 2.2 mV | 1.621 | 1.528 | 1.813 |
| 4.6 mV | 1.545 | 1.460 | 1.723 |
| 10 mV | 1.466 | 1.390 | 1.629 |
| 22 mV | 1.389 | 1.322 | 1.536 |
| 46 mV | 1.321 | 1.263 | 1.453 |
| 100 mV | 1.256 | 1.203 | 1.372 |

The delay at tt falls by 106 ps for each e-fold of input over the four smallest inputs (mean of both signs), the regeneration time constant of the extracted latch, where the schematic gives 55.5 ps. The thick-oxide devices are faster cold than hot, so ff_hot is the slowest of the three at 3.3 V.

The fit at tt and 3.3 V gives d0 = 0, d1 = 9.22e-10 s V^x1 and x1 = 0.0691, within 2.28% of every delay of the table. A power law with so small an exponent is the logarithm of the latch in another form. These values are recorded in `sizes/comparator.record.toml`, copied into the design parameter file as `comparator_d0_s`, `comparator_d1_s` and `comparator_x1`, and shown in the ctdsm retiming of the comparator delay study.

## Sign-off figures

Extracted cell at the seven corners and at 2.7, 3.3 and 3.6 V (`signoff sim signoff/ctdsm.toml delay --corner tt,ss_cold,ff_hot,tt_cold,tt_hot,ss_hot,ff_cold --at vdd=2.7,3.3,3.6`).

| Figure | tt, 3.3 V | Worst over the corners and supplies |
|---|---|---|
| `delay_10uv_centre_ns` | 2.19 | 3.71 (ss_hot, 2.7 V) |
| `delay_1mv_centre_ns` | 1.70 | 2.90 (ss_hot, 2.7 V) |
| `retime_ns` | 1.57 | 2.58 (ss_hot, 2.7 V) |
| `delay_10uv_ns` | 119.9 | 125, no decision at `vdd/2` - 1 V (every corner at 2.7 V) |
| `hysteresis_mv` | 45.1, at `vdd/2` - 1 V | 0.101 at the rows' supplies (ss_cold, 3.6 V), 45.1 at 3.3 V (tt) |
| `kickback_inp_fc`, `kickback_inm_fc` | 23.3, 22.5 | 28.2, 27.3 (ff_hot, 3.6 V) |
| `fit_misfit_pct` | 2.28 | 2.81 (ff_hot, 3.6 V) |

At `vdd/2`, where the modulator's small inputs lie since `inm` is `vcm`, the regeneration margin at the worst corner is 124 - 3.71 = 120 ns (ss_hot, 2.7 V). The row `regeneration` misses at every corner at 2.7 V and at ss_cold, ff_cold and ff_hot at 3.6 V, because the nmos input pair runs in weak inversion with the common mode 1 V below `vdd/2` and leaves 10 uV undecided within the half period (0.35 V at 2.7 V), and because at ff the trip point at `vdd/2` + 1 V lies beyond the search. At tt and 3.3 V the low common mode decides 10 uV only after 119.9 ns, and its trip points then differ by 45.1 mV, which is the decision arriving at the end of the half period rather than a memory of the previous one. The misses stand in `signoff/pending`.

The kickback is about 23 fC a decision into each input at tt and 3.3 V, the charge of the input pair's gates as `na` and `nb` fall to ground, and it returns on reset. A divider held by a decoupling capacitor moves by that charge over the capacitor, 23 uV for 1 nF. A follower alone must carry it as a current of about 23 uA for a nanosecond through its output impedance, so it needs a capacitor on `vcm` as well.

## Regeneration time constant

A test holds the slope of the delay against ln(1/v) at the four smallest inputs of the schematic table at tt against C/gm of the latch at its DC switching point: `clk` high, equal inputs at `vdd/2` and the outputs tied by a source that carries no current there. gm is that of `m4` and `m6`, and C is the gate capacitance of `m3`, `m5` and the buffer on `outp` with the drain junctions of `m4`, `m6` and `mr2`. At tt and 3.3 V this gives 11.9 fF over 542 uA/V, 22.0 ps, where the schematic's delay bench gives 55.5 ps (`signoff sim signoff/ctdsm.toml delay --schematic --corner tt --at vdd=3.3`). The test stands as a listed miss. The switching point with the clock high is not where the latch regenerates: in the transient both outputs fall from `vdd` together, the pmos pair conducts only once they are a threshold below it, and the regeneration starts with the nmos pair alone on a smaller current.
