import sys
from dataclasses import dataclass

import numpy as np

from hyaline_loop.loop import amplifiers, choice, circuit, coefficients, large_signal, limits, loopfile, ntf, span


def progress(label, done, total, stream=sys.stderr):
    width = 30
    filled = round(width * done / total)
    stream.write(f"\r{label:<22} [{'#' * filled}{'.' * (width - filled)}] {done}/{total}")
    if done == total:
        stream.write("\n")
    stream.flush()


def peaks(loop, gbw, records=span.RECORDS):
    # on the search's seed, so that the reported excursions come from records the fit never saw
    found = [span.run(loop, rc, records=records, seed=choice.SEARCH_SEED, **tracking(gbw, rc)).peak
             for rc in span.SPAN]
    return np.max(found, axis=0)


def tracking(gbw, rc, phase_margin=amplifiers.DESIGN_MARGIN):
    """The amplifier arguments of span's runs: GBW gbw/rc at the design phase margin."""
    return {"gbw": gbw / rc, "phase_margin": phase_margin}


def derive(parameters, a1, second_scale, alpha=choice.ALPHA, beta=choice.BETA):
    """The ideal loop from the chosen NTF, the first integrator's gain and the second's scale.

    A pulse shorter than a period has both DAC currents raised by one over its width, so
    that it carries the charge of a full-period pulse and the NTF stays the same.
    """
    width = min(beta - alpha, 1.0)
    loop = choice.candidate(*parameters, a1=a1, alpha=alpha, beta=beta, gain=width)
    loop = coefficients.scale_second(loop, second_scale)
    loop["dac1_ratio"] /= width
    loop["dac2_ratio"] /= width
    return loop


def build(parameters, a1, second_scale, gbw):
    """The ideal loop and the fit of it for amplifiers of gbw at nominal rc."""
    ideal = derive(parameters, a1, second_scale)
    return ideal, amplifiers.fit(ideal, parameters[2], gbw / parameters[2])


def fit_swing(parameters, gbw):
    """First integrator gain and second integrator scale that put the larger excursion of
    each output over the span at the peak target, with the amplifiers in."""
    first, _ = peaks(build(parameters, choice.SEARCH_A1, 1.0, gbw)[1].loop, gbw)
    a1 = choice.SEARCH_A1 * choice.PEAK_TARGET / first
    _, second = peaks(build(parameters, a1, 1.0, gbw)[1].loop, gbw)
    return a1, choice.PEAK_TARGET / second


@dataclass
class Candidate:
    gbw: float
    parameters: tuple
    score: float
    a1: float
    second_scale: float
    ideal: dict
    fitted: amplifiers.Fit
    costs: dict

    @property
    def met(self):
        return amplifiers.met(self.costs)


def candidate_for(gbw):
    label = f"ntf for {engineering(gbw, 'Hz')}"
    progress(label, 0, 3)
    parameters, score = choice.search(gbw)
    progress(label, 1, 3)
    a1, second_scale = fit_swing(parameters, gbw)
    ideal, fitted = build(parameters, a1, second_scale, gbw)
    progress(label, 2, 3)
    costs = amplifiers.window_costs(ideal, fitted.loop, gbw)
    progress(label, 3, 3)
    found = Candidate(gbw, parameters, score, a1, second_scale, ideal, fitted, costs)
    worst = amplifiers.worst(costs)
    print(f"  {engineering(gbw, 'Hz')}: out-of-band gain {parameters[0]:.6g}, zero at {parameters[1]:.6g} of the "
          f"band edge, matched at rc {parameters[2]:.6g}, search shortfall {score:.3g} dB; worst window cost "
          f"{costs[worst][0]:.3f} +- {costs[worst][1]:.3f} dB at rc {worst.rc}, {worst.factor} G, "
          f"{worst.margin:g} deg, retiming {engineering(worst.retime, 's')}", file=sys.stderr)
    return found


def rounded(values, digits=3):
    return [round(float(value), digits) for value in values]


def window_table(chosen, tried, untracked):
    points = list(chosen.costs)
    worst = amplifiers.worst(chosen.costs)
    spread_worst = {spread: amplifiers.worst({point: cost for point, cost in untracked.items() if point[0] == spread})
                    for spread in amplifiers.UNTRACKED}
    return {
        "gbw_hz": chosen.gbw, "met": chosen.met, "design_phase_margin_deg": amplifiers.DESIGN_MARGIN,
        "window": list(amplifiers.WINDOW), "factors": list(amplifiers.FACTORS),
        "phase_margin_deg": list(amplifiers.MARGINS), "retimes_s": list(amplifiers.RETIMES),
        "records": amplifiers.RECORDS, "seed": amplifiers.SEED, "cost_limit_db": amplifiers.COST_LIMIT,
        "worst_cost_db": round(chosen.costs[worst][0], 3), "worst_error_db": round(chosen.costs[worst][1], 3),
        "worst_rc": worst.rc, "worst_factor": worst.factor, "worst_phase_margin_deg": worst.margin,
        "worst_retime_s": worst.retime,
        "grid_hz": [found.gbw for found in tried],
        "grid_worst_cost_db": [round(found.costs[amplifiers.worst(found.costs)][0], 3) for found in tried],
        "grid_worst_error_db": [round(found.costs[amplifiers.worst(found.costs)][1], 3) for found in tried],
        "grid_met": [found.met for found in tried],
        "fit_samples": amplifiers.SAMPLES, "fit_early_samples": amplifiers.EARLY,
        "fit_early_weight": amplifiers.EARLY_WEIGHT, "fit_residual": chosen.fitted.residual,
        "fit_largest_error": chosen.fitted.largest, "fit_resonator_error": chosen.fitted.resonator,
        "cost_rc": [point.rc for point in points], "cost_retime_s": [point.retime for point in points],
        "cost_factor": [point.factor for point in points],
        "cost_phase_margin_deg": [point.margin for point in points],
        "cost_db": rounded(chosen.costs[point][0] for point in points),
        "cost_error_db": rounded(chosen.costs[point][1] for point in points),
        "untracked_spread": list(amplifiers.UNTRACKED),
        "untracked_worst_cost_db": [round(untracked[spread_worst[spread]][0], 3) for spread in amplifiers.UNTRACKED],
        "untracked_worst_error_db": [round(untracked[spread_worst[spread]][1], 3)
                                     for spread in amplifiers.UNTRACKED],
        "untracked_worst_rc": [spread_worst[spread][1] for spread in amplifiers.UNTRACKED],
    }


def design(grid=amplifiers.GRID):
    # the lowest centre first, so the first loop whose window holds is the one kept
    tried = []
    for gbw in sorted(grid):
        tried.append(candidate_for(gbw))
        if tried[-1].met:
            break
    passing = amplifiers.lowest({found.gbw: found.met for found in tried})
    # when no centre of the grid holds its window, the highest stands and is marked unmet
    chosen = next((found for found in tried if found.gbw == passing), tried[-1])
    loop, ideal = chosen.fitted.loop, chosen.ideal
    gbw = chosen.gbw
    untracked = amplifiers.untracked_costs(ideal, loop, gbw)

    points, ideal_points = [], []
    for count, rc in enumerate(span.SPAN):
        progress("rc sweep", count, len(span.SPAN))
        ideal_points.append(span.run(ideal, rc))
        points.append(span.run(loop, rc, **tracking(gbw, rc)))
    progress("rc sweep", len(span.SPAN), len(span.SPAN))

    progress("amplifier limits", 0, 3)
    rates, at, ((slew1, slew1_rc), (slew2, slew2_rc)) = limits.slew_span(loop)
    progress("amplifier limits", 1, 3)
    # the large-signal amplifiers are single-pole, so their linear loop is the single-pole one at the same gbw
    steps = []
    for rc in limits.RZ_STEP_RC:
        amplifier = large_signal.Amplifier(gbw / rc, max(slew1, slew2) / rc)
        linear = span.run(loop, rc, gbw=gbw / rc)
        steps.append(limits.rz_step_cost(loop, amplifier, linear, rc=rc)[0])
    progress("amplifier limits", 2, 3)
    # the overload runs at 2.7 V, the supply at which the span's excursions are given
    envelope = points[span.SPAN.index(limits.LIMIT_RC)].peak
    amplifier = large_signal.Amplifier(gbw / limits.LIMIT_RC, max(slew1, slew2) / limits.LIMIT_RC)
    recovered, burst = limits.overload(loop, amplifier, envelope)
    progress("amplifier limits", 3, 3)

    parameters = chosen.parameters
    numerator, denominator = ntf.synthesize(parameters[0], parameters[1] * np.pi / circuit.OSR)
    return {
        "clock": {"period": circuit.PERIOD, "alpha": loop["alpha"], "beta": loop["beta"], "retime": loop["retime"]},
        "ntf": {"out_of_band_gain": parameters[0], "zero_fraction": parameters[1], "design_rc": parameters[2],
                "zero_hz": ntf.zero_frequency(numerator, circuit.PERIOD), "numerator": list(numerator),
                "denominator": list(denominator), "a1": chosen.a1, "second_scale": chosen.second_scale,
                "search_shortfall_db": chosen.score, "search_seed": choice.SEARCH_SEED,
                "search_records": choice.SEARCH_RECORDS},
        "values": {key: loop[key] for key in loopfile.VALUES},
        "ideal": {key: ideal[key] for key in loopfile.VALUES},
        "amplifiers": window_table(chosen, tried, untracked),
        "span": {"rc": [point.rc for point in points],
                 "sqnr_db": [round(point.mean, 3) for point in ideal_points],
                 "sqnr_error_db": [round(point.error, 3) for point in ideal_points],
                 "target_db": [span.TARGETS[point.rc] for point in points],
                 "amplifier_sqnr_db": [round(point.mean, 3) for point in points],
                 "amplifier_sqnr_error_db": [round(point.error, 3) for point in points],
                 "peak_v1_v": [round(float(point.peak[0]), 4) for point in points],
                 "peak_v2_v": [round(float(point.peak[1]), 4) for point in points],
                 "stable": [span.stable(point) for point in points],
                 "within_swing": [span.within_swing(point) for point in points],
                 "tone_dbfs": span.TONE_DBFS, "supply_v": span.SWING_SUPPLY, "records": span.RECORDS,
                 "seed": span.SEED},
        "overload": {"rc": limits.LIMIT_RC, "supply_v": limits.OVERLOAD_SUPPLY,
                     "burst_periods": limits.OVERLOAD_BURST, "records": limits.OVERLOAD_RECORDS,
                     "envelope_v": [round(float(value), 4) for value in envelope],
                     "burst_peak_v": [round(float(value), 4) for value in burst],
                     "recovered": all(value is not None for value in recovered),
                     "recovery_periods": max(value or 0 for value in recovered)
                     if all(value is not None for value in recovered) else limits.OVERLOAD_AFTER},
        "limits": {"rc": list(span.SPAN), "supply_v": limits.SLEW_SUPPLY,
                   "slew1_v_per_s": slew1, "slew1_rc": slew1_rc, "slew2_v_per_s": slew2, "slew2_rc": slew2_rc,
                   "slew1_at_rc_v_per_s": [limit[0] for limit in at], "slew2_at_rc_v_per_s": [limit[1] for limit in at],
                   "slope1_v_per_s": [rate[0] for rate in rates], "slope2_v_per_s": [rate[1] for rate in rates],
                   "rz_step_v": [rate[2] for rate in rates],
                   "rz_step_rc": list(limits.RZ_STEP_RC),
                   "rz_step_cost_db": [round(cost, 3) for cost, _ in steps],
                   "rz_step_error_db": [round(error, 3) for _, error in steps]},
    }


def engineering(value, unit):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
                          (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def resonator(design):
    """Frequency in Hz of the loop's resonator at nominal rc, and abs(real)/abs(pole) of its poles."""
    loop = loopfile.loop_of(design)
    poles = np.linalg.eigvals(circuit.StateSpace(circuit.elements(loop)).a)
    upper = poles[np.argmax(poles.imag)]
    return float(upper.imag / (2 * np.pi)), float(abs(upper.real) / abs(upper))


def window_grid(amplifier):
    """Rows of (rc, the worst bound at each factor) from the loop file's window costs."""
    found = {}
    for rc, factor, cost, error in zip(amplifier["cost_rc"], amplifier["cost_factor"], amplifier["cost_db"],
                                       amplifier["cost_error_db"]):
        key = (rc, factor)
        found[key] = max(found.get(key, -np.inf), cost + 2 * error)
    rows = sorted({rc for rc, _ in found})
    return [(rc, [found[rc, factor] for factor in amplifier["factors"]]) for rc in rows]


def table(design):
    clock, found, values = design["clock"], design["ntf"], design["values"]
    sweep, overload, limit, amplifier = design["span"], design["overload"], design["limits"], design["amplifiers"]
    frequency, damping = resonator(design)
    gbw = amplifier["gbw_hz"]
    lines = [
        f"clock {engineering(1 / clock['period'], 'Hz')}, NRZ pulse from {clock['alpha']:.4f} to {clock['beta']:.4f} "
        f"periods (retiming {engineering(clock['retime'], 's')})",
        f"ntf: out-of-band gain {found['out_of_band_gain']:.3f}, zeros at {engineering(found['zero_hz'], 'Hz')}, "
        f"matched at rc {found['design_rc']:.3f}",
        f"resonator at nominal rc: {engineering(frequency, 'Hz')}, poles {100 * damping:.2f}% of their magnitude "
        f"off the imaginary axis",
        "",
        f"amplifiers: G = {engineering(gbw, 'Hz')} at nominal rc, gbw going as G/rc, second pole for "
        f"{amplifier['design_phase_margin_deg']:g} degrees",
        f"  window: gbw times rc from {amplifier['window'][0]:g} to {amplifier['window'][1]:g} of G, phase margin "
        f"{amplifier['phase_margin_deg'][0]:g} to {amplifier['phase_margin_deg'][1]:g} degrees, retiming "
        f"{' and '.join(engineering(value, 's') for value in amplifier['retimes_s'])}, every rc of the span "
        f"({amplifier['records']} records, seed {amplifier['seed']})",
        f"  worst cost inside it {amplifier['worst_cost_db']:.2f} dB +- {amplifier['worst_error_db']:.2f} at rc "
        f"{amplifier['worst_rc']:g}, {amplifier['worst_factor']:g} G, {amplifier['worst_phase_margin_deg']:g} degrees, "
        f"retiming {engineering(amplifier['worst_retime_s'], 's')} "
        f"({'met' if amplifier['met'] else 'NOT met'}: mean plus two standard errors under "
        f"{amplifier['cost_limit_db']:g} dB)",
        "  G tried: " + ", ".join(f"{engineering(value, 'Hz')} worst {cost:.2f} +- {error:.2f} dB"
                                  f"{'' if met else ' (miss)'}"
                                  for value, cost, error, met in zip(amplifier["grid_hz"], amplifier["grid_worst_cost_db"],
                                                                     amplifier["grid_worst_error_db"],
                                                                     amplifier["grid_met"])),
        "  untracked, gbw fixed whatever the rc: " + ", ".join(
            f"{spread:g} G worst {cost:.2f} dB at rc {rc:g}" for spread, cost, rc in
            zip(amplifier["untracked_spread"], amplifier["untracked_worst_cost_db"], amplifier["untracked_worst_rc"])),
        "  cost in dB by rc and gbw times rc over G, mean plus two standard errors, the worst of both phase "
        "margins and both retimings:",
        "  rc     " + "".join(f"{factor:<8g}" for factor in amplifier["factors"]),
        *[f"  {rc:<6g} " + "".join(f"{value:<8.2f}" for value in row) for rc, row in window_grid(amplifier)],
        f"  fit of c2, rz, divider and dac2_ratio to l[1..{amplifier['fit_samples']}] of the ideal loop, first "
        f"{amplifier['fit_early_samples']} weighted {amplifier['fit_early_weight']:g}: rms residual "
        f"{amplifier['fit_residual']:.2e}, largest {amplifier['fit_largest_error']:.2e} of the largest sample, "
        f"resonator pole sum off by {amplifier['fit_resonator_error']:.1e}",
        "",
        "value       nominal rc   ideal loop",
    ]
    units = {"r1": "ohm", "r2": "ohm", "rz": "ohm", "divider_ohm": "ohm", "c1": "F", "c2": "F"}
    for key in loopfile.VALUES:
        shown = [engineering(table[key], units[key]) if key in units else f"{table[key]:.5g}"
                 for table in (values, design["ideal"])]
        lines.append(f"{key:<11} {shown[0]:<12} {shown[1]}")
    lines += ["", f"rc     ideal loop dB   error   target   with G/rc dB   error   v1 peak V   v2 peak V   stable   "
                  f"swing ({sweep['records']} records, {sweep['tone_dbfs']:g} dBFS, {sweep['supply_v']} V)"]
    for index, rc in enumerate(sweep["rc"]):
        met = "" if sweep["sqnr_db"][index] >= span.TARGETS[rc] else "  miss"
        lines.append(f"{rc:<6} {sweep['sqnr_db'][index]:13.2f}   {sweep['sqnr_error_db'][index]:5.2f}   "
                     f"{span.TARGETS[rc]:6.1f}   {sweep['amplifier_sqnr_db'][index]:12.2f}   "
                     f"{sweep['amplifier_sqnr_error_db'][index]:5.2f}   {sweep['peak_v1_v'][index]:9.3f}   "
                     f"{sweep['peak_v2_v'][index]:9.3f}   {'yes' if sweep['stable'][index] else 'no':<6}   "
                     f"{'yes' if sweep['within_swing'][index] else 'no'}{met}")
    gaps = span.shortfall(dict(zip(sweep["rc"], sweep["sqnr_db"])))
    worst = span.worst(gaps)
    lines.append(f"largest shortfall of the ideal loop {gaps[worst]:.2f} dB, at rc {worst}")
    recovery = (f"{overload['recovery_periods']} periods" if overload["recovered"]
                else f"not within {overload['recovery_periods']} periods")
    lines += ["", f"overload at rc {overload['rc']} and {overload['supply_v']} V, 0 dBFS for "
                  f"{overload['burst_periods']} periods (v1 and v2 reach {overload['burst_peak_v'][0]:.2f} and "
                  f"{overload['burst_peak_v'][1]:.2f} V): recovers in {recovery} (worst of {overload['records']}), "
                  f"back within 5% of the tone's own excursions",
              "", f"slew limits at {limit['supply_v']} V, as the slew rate the bias must give at nominal rc "
                  f"(the slew rate goes as 1/R)",
              f"  first          {limit['slew1_v_per_s'] / 1e6:.3g} V/us, worst at rc {limit['slew1_rc']:g} "
              f"(largest slope of v1)",
              f"  second         {limit['slew2_v_per_s'] / 1e6:.3g} V/us, worst at rc {limit['slew2_rc']:g} "
              f"(rz step and ramp in half the time from the DAC edge to the next sample)",
              "  rc     slope v1 V/us   ramp v2 V/us   rz step V   first at rc   second at rc"]
    for index, rc in enumerate(limit["rc"]):
        lines.append(f"  {rc:<6} {limit['slope1_v_per_s'][index] / 1e6:13.3g}   {limit['slope2_v_per_s'][index] / 1e6:12.3g}"
                     f"   {limit['rz_step_v'][index]:9.4f}   {limit['slew1_at_rc_v_per_s'][index] / 1e6:11.3g}   "
                     f"{limit['slew2_at_rc_v_per_s'][index] / 1e6:12.3g}")
    lines += [f"  rz step cost at rc {rc:g}: {cost:.2f} dB +- {error:.2f} (slewing and tanh input pairs at G/rc and "
              f"the slew rate over rc, against the linear loop at that gbw)"
              for rc, cost, error in zip(limit["rz_step_rc"], limit["rz_step_cost_db"], limit["rz_step_error_db"])]
    return "\n".join(lines)
