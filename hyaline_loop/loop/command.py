import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np

from hyaline_loop.loop import amplifiers, choice, circuit, coefficients, large_signal, limits, loopfile, ntf, span, trim


def progress(label, done, total, stream=sys.stderr):
    width = 30
    filled = round(width * done / total)
    stream.write(f"\r{label:<22} [{'#' * filled}{'.' * (width - filled)}] {done}/{total}")
    if done == total:
        stream.write("\n")
    stream.flush()


def peaks(loop, gbw, records=span.RECORDS, rcs=span.SPAN):
    # on the search's seed, so that the reported excursions come from records the fit never saw
    found = [span.run(loop, rc, records=records, seed=choice.SEARCH_SEED, **tracking(gbw, rc)).peak for rc in rcs]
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
    """First integrator gain and second integrator scale that put the larger excursion of each output
    over the span at the peak target, with the amplifiers in, or over the reset code's span at its own
    target where that binds first."""
    def scale(loop, column):
        inside = peaks(loop, gbw)[column]
        reset = peaks(loop, gbw, records=choice.RESET_RECORDS, rcs=trim.RESET_RC)[column]
        return min(choice.PEAK_TARGET / inside, choice.RESET_PEAK / reset)

    a1 = choice.SEARCH_A1 * scale(build(parameters, choice.SEARCH_A1, choice.SEARCH_SCALE, gbw)[1].loop, 0)
    return a1, choice.SEARCH_SCALE * scale(build(parameters, a1, choice.SEARCH_SCALE, gbw)[1].loop, 1)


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
    # the loop with its amplifiers at G/rc over the span, on the report's records
    points: list

    @property
    def met(self):
        return amplifiers.met(self.costs)

    @property
    def reached(self):
        """Whether the loop with its amplifiers meets the span's target at every rc on the report's records."""
        return all(point.mean >= span.TARGETS[point.rc] for point in self.points)


def candidate_for(gbw):
    label = f"ntf for {engineering(gbw, 'Hz')}"
    progress(label, 0, 3)
    parameters, score = choice.search(gbw)
    progress(label, 1, 3)
    a1, second_scale = fit_swing(parameters, gbw)
    ideal, fitted = build(parameters, a1, second_scale, gbw)
    progress(label, 2, 3)
    costs = amplifiers.window_costs(ideal, fitted.loop, gbw)
    points = points_at([(fitted.loop, rc, span.REPORT_RECORDS, gbw) for rc in span.SPAN])
    progress(label, 3, 3)
    found = Candidate(gbw, parameters, score, a1, second_scale, ideal, fitted, costs, points)
    worst = amplifiers.worst(amplifiers.required(costs))
    print(f"  {engineering(gbw, 'Hz')}: out-of-band gain {parameters[0]:.6g}, zero at {parameters[1]:.6g} of the "
          f"band edge, matched at rc {parameters[2]:.6g}, search shortfall {score:.3g} dB; worst window cost "
          f"{costs[worst][0]:.3f} +- {costs[worst][1]:.3f} dB at rc {worst.rc}, {worst.factor} G, "
          f"{worst.margin:g} deg, retiming {engineering(worst.retime, 's')}; with G/rc "
          f"{', '.join(f'{point.mean:.2f}' for point in points)} dB on {span.REPORT_RECORDS} records", file=sys.stderr)
    return found


def rounded(values, digits=3):
    return [round(float(value), digits) for value in values]


def window_table(chosen, tried, untracked):
    points = list(chosen.costs)
    worst = amplifiers.worst(amplifiers.required(chosen.costs))
    spread_worst = {spread: amplifiers.worst({point: cost for point, cost in untracked.items() if point[0] == spread})
                    for spread in amplifiers.UNTRACKED}
    return {
        "gbw_hz": chosen.gbw, "met": chosen.met, "design_phase_margin_deg": amplifiers.DESIGN_MARGIN,
        "window": list(amplifiers.WINDOW), "factors": list(amplifiers.FACTORS),
        "phase_margin_deg": list(amplifiers.REQUIRED_MARGINS), "costed_phase_margin_deg": list(amplifiers.MARGINS),
        "upper_edge_deg": amplifiers.upper_edge(chosen.costs) or 0, "retimes_s": list(amplifiers.RETIMES),
        "records": amplifiers.RECORDS, "seed": amplifiers.SEED, "cost_limit_db": amplifiers.COST_LIMIT,
        "worst_cost_db": round(chosen.costs[worst][0], 3), "worst_error_db": round(chosen.costs[worst][1], 3),
        "worst_rc": worst.rc, "worst_factor": worst.factor, "worst_phase_margin_deg": worst.margin,
        "worst_retime_s": worst.retime,
        "grid_search_shortfall_db": [round(found.score, 3) for found in tried],
        "grid_least_sqnr_db": [round(min(point.mean for point in found.points), 3) for found in tried],
        "grid_hz": [found.gbw for found in tried],
        "grid_worst_cost_db": [round(found.costs[amplifiers.worst(amplifiers.required(found.costs))][0], 3)
                               for found in tried],
        "grid_worst_error_db": [round(found.costs[amplifiers.worst(amplifiers.required(found.costs))][1], 3)
                                for found in tried],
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


def chosen_of(tried):
    """The lowest centre whose window holds and whose loop meets the span's target on the report's records;
    failing that the lowest whose window holds, and when none holds, the highest, which stands marked unmet."""
    for wanted in (lambda found: found.met and found.reached, lambda found: found.met):
        passing = amplifiers.lowest({found.gbw: wanted(found) for found in tried})
        if passing is not None:
            return next(found for found in tried if found.gbw == passing)
    return max(tried, key=lambda found: found.gbw)


def _point(arguments):
    loop, rc, records, gbw = arguments
    return span.run(loop, rc, records=records, **({} if gbw is None else tracking(gbw, rc)))


def points_at(jobs, workers=None):
    """span.run for each (loop, rc, records, gbw at nominal rc or None for ideal amplifiers), side by side."""
    with ProcessPoolExecutor(workers or min(len(jobs), os.cpu_count())) as pool:
        return list(pool.map(_point, jobs))


def point_lists(points):
    return {"sqnr_db": [round(point.mean, 3) for point in points],
            "sqnr_error_db": [round(point.error, 3) for point in points],
            "peak_v1_v": [round(float(point.peak[0]), 4) for point in points],
            "peak_v2_v": [round(float(point.peak[1]), 4) for point in points],
            "stable": [span.stable(point) for point in points],
            "within_swing": [span.within_swing(point) for point in points]}


def trim_table(values, table_points):
    c1_fixed, c1_parts = trim.bank(values["c1"])
    c2_fixed, c2_parts = trim.bank(values["c2"])
    least, greatest = trim.residual_range()
    return {"k_low": trim.K_LOW, "k_high": trim.K_HIGH, "step": trim.STEP, "codes": trim.CODES,
            "threshold": trim.THRESHOLD, "reset_code": trim.RESET_CODE,
            "c1_fixed": c1_fixed, "c1_parts": c1_parts, "c2_fixed": c2_fixed, "c2_parts": c2_parts,
            "untrimmed": list(trim.UNTRIMMED), "residual_least": least, "residual_greatest": greatest,
            "rc": list(trim.TABLE_RC), "code": [trim.pick(rc) for rc in trim.TABLE_RC],
            "k": [trim.k(trim.pick(rc)) for rc in trim.TABLE_RC],
            "residual": [trim.residual(rc) for rc in trim.TABLE_RC],
            "sqnr_db": [round(point.mean, 3) for point in table_points],
            "sqnr_error_db": [round(point.error, 3) for point in table_points],
            "records": span.REPORT_RECORDS, "seed": span.SEED}


def design(grid=amplifiers.GRID):
    # the lowest centre first, so that the search stops at the first loop that holds
    tried = []
    for gbw in sorted(grid):
        tried.append(candidate_for(gbw))
        if tried[-1].met and tried[-1].reached:
            break
    chosen = chosen_of(tried)
    loop, ideal = chosen.fitted.loop, chosen.ideal
    gbw = chosen.gbw
    untracked = amplifiers.untracked_costs(ideal, loop, gbw)

    # the span, the reset code's effective span and the trim table's residuals, on the report's records
    records = span.REPORT_RECORDS
    residuals = [trim.residual(rc) for rc in trim.TABLE_RC]
    jobs = ([(ideal, rc, records, None) for rc in span.SPAN] + [(loop, rc, records, gbw) for rc in trim.RESET_RC]
            + [(loop, rc, records, gbw) for rc in residuals])
    progress("span, reset and trim", 0, 1)
    found = points_at(jobs)
    progress("span, reset and trim", 1, 1)
    count = len(span.SPAN)
    ideal_points, points = found[:count], chosen.points
    reset_points = found[count:count + len(trim.RESET_RC)]
    table_points = found[count + len(trim.RESET_RC):]

    progress("amplifier limits", 0, 3)
    rates, at, ((slew1, slew1_rc), (slew2, slew2_rc)) = limits.slew_span(loop)
    reset_rates = limits.slopes(loop, rc=trim.RESET_RC[0])
    reset_limits = limits.slew_limits(loop, reset_rates)
    progress("amplifier limits", 1, 3)
    # the large-signal amplifiers are single-pole, so their linear loop is the single-pole one at the same gbw
    steps = []
    for rc in limits.RZ_STEP_RC:
        amplifier = large_signal.Amplifier(gbw / rc, max(slew1, slew2) / rc)
        linear = span.run(loop, rc, gbw=gbw / rc)
        steps.append(limits.rz_step_cost(loop, amplifier, linear, rc=rc)[0])
    progress("amplifier limits", 2, 3)
    # the overload runs at 2.7 V, the supply at which the excursions are given: at the trimmed span's fast
    # end, and at both ends of the reset code's span, where the bias and the banks follow the same k
    cases = [(limits.LIMIT_RC, False, points[span.SPAN.index(limits.LIMIT_RC)].peak),
             (trim.RESET_RC[0], True, reset_points[0].peak), (trim.RESET_RC[-1], True, reset_points[-1].peak)]
    overloads = []
    for rc, _, envelope in cases:
        amplifier = large_signal.Amplifier(gbw / rc, max(slew1, slew2) / rc)
        overloads.append(limits.overload(loop, amplifier, envelope, rc=rc))
    progress("amplifier limits", 3, 3)

    parameters = chosen.parameters
    numerator, denominator = ntf.synthesize(parameters[0], parameters[1] * np.pi / circuit.OSR)
    built = ntf.as_built(loop, chosen.second_scale, 1.0, gbw, amplifiers.DESIGN_MARGIN)
    return {
        "clock": {"period": circuit.PERIOD, "alpha": loop["alpha"], "beta": loop["beta"], "retime": loop["retime"]},
        "ntf": {"out_of_band_gain": parameters[0], "zero_fraction": parameters[1], "design_rc": parameters[2],
                "zero_hz": ntf.zero_frequency(numerator, circuit.PERIOD), "numerator": list(numerator),
                "denominator": list(denominator),
                "built_zero_hz": built["zero_hz"], "built_zero_radius": built["zero_radius"],
                "built_out_of_band_gain": built["out_of_band_gain"], "built_numerator": list(built["numerator"]),
                "built_denominator": list(built["denominator"]),
                "a1": chosen.a1, "second_scale": chosen.second_scale,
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
                 **{key: value for key, value in point_lists(points).items() if not key.startswith("sqnr")},
                 "tone_dbfs": span.TONE_DBFS, "supply_v": span.SWING_SUPPLY, "records": records,
                 "seed": span.SEED},
        "reset": {"code": trim.RESET_CODE, "k": trim.k(trim.RESET_CODE), "span": list(trim.reset_span()),
                  "rc": list(trim.RESET_RC), **point_lists(reset_points), "records": records, "seed": span.SEED},
        "trim": trim_table(loop, table_points),
        "overload": {"rc": [rc for rc, _, _ in cases], "reset": [reset for _, reset, _ in cases],
                     "supply_v": limits.OVERLOAD_SUPPLY,
                     "burst_periods": limits.OVERLOAD_BURST, "records": limits.OVERLOAD_RECORDS,
                     "envelope_v1_v": [round(float(envelope[0]), 4) for _, _, envelope in cases],
                     "envelope_v2_v": [round(float(envelope[1]), 4) for _, _, envelope in cases],
                     "burst_peak_v1_v": [round(float(burst[0]), 4) for _, burst in overloads],
                     "burst_peak_v2_v": [round(float(burst[1]), 4) for _, burst in overloads],
                     "recovered": [all(value is not None for value in recovered) for recovered, _ in overloads],
                     "recovery_periods": [max(value or 0 for value in recovered)
                                          if all(value is not None for value in recovered) else limits.OVERLOAD_AFTER
                                          for recovered, _ in overloads]},
        "limits": {"rc": list(span.SPAN), "supply_v": limits.SLEW_SUPPLY,
                   "slew1_v_per_s": slew1, "slew1_rc": slew1_rc, "slew2_v_per_s": slew2, "slew2_rc": slew2_rc,
                   "slew1_at_rc_v_per_s": [limit[0] for limit in at], "slew2_at_rc_v_per_s": [limit[1] for limit in at],
                   "slope1_v_per_s": [rate[0] for rate in rates], "slope2_v_per_s": [rate[1] for rate in rates],
                   "rz_step_v": [rate[2] for rate in rates],
                   "rz_step_rc": list(limits.RZ_STEP_RC),
                   "rz_step_cost_db": [round(cost, 3) for cost, _ in steps],
                   "rz_step_error_db": [round(error, 3) for _, error in steps],
                   "reset_rc": trim.RESET_RC[0], "reset_slew1_v_per_s": reset_limits[0],
                   "reset_slew2_v_per_s": reset_limits[1]},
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


def reset_check(design, records=span.RECORDS, seed=span.SEED):
    """The loop file's loop at the reset code over the effective rc of the untrimmed span, amplifiers at G
    over the effective rc: the point at each rc of trim.RESET_RC."""
    loop = loopfile.loop_of(design)
    gbw = design["amplifiers"]["gbw_hz"]
    return points_at([(loop, rc, records, gbw) for rc in trim.RESET_RC])


def reset_lines(points):
    """A line for each point, and the lines of the points that are unstable."""
    lines, failures = [], []
    for point in points:
        state = "stable" if span.stable(point) else "unstable"
        lines.append(f"effective rc {point.rc:g}: {state}, v1 and v2 peak at {point.peak[0]:.3f} and "
                     f"{point.peak[1]:.3f} V at {span.SWING_SUPPLY} V, mean SQNR {point.mean:.2f} dB")
        if not span.stable(point):
            failures.append(lines[-1])
    return lines, failures


def window_grid(amplifier, margins):
    """Rows of (rc, the worst bound at each factor) from the loop file's window costs at these phase margins."""
    found = {}
    for rc, factor, margin, cost, error in zip(amplifier["cost_rc"], amplifier["cost_factor"],
                                               amplifier["cost_phase_margin_deg"], amplifier["cost_db"],
                                               amplifier["cost_error_db"]):
        if margin in margins:
            found[rc, factor] = max(found.get((rc, factor), -np.inf), cost + 2 * error)
    rows = sorted({rc for rc, _ in found})
    return [(rc, [found[rc, factor] for factor in amplifier["factors"]]) for rc in rows]


def yes(value):
    return "yes" if value else "no"


def table(design):
    clock, found, values = design["clock"], design["ntf"], design["values"]
    sweep, overload, limit, amplifier = design["span"], design["overload"], design["limits"], design["amplifiers"]
    reset, bank = design["reset"], design["trim"]
    frequency, damping = resonator(design)
    gbw = amplifier["gbw_hz"]
    lines = [
        f"clock {engineering(1 / clock['period'], 'Hz')}, NRZ pulse from {clock['alpha']:.4f} to {clock['beta']:.4f} "
        f"periods (retiming {engineering(clock['retime'], 's')})",
        f"ntf target: out-of-band gain {found['out_of_band_gain']:.3f}, zeros at {engineering(found['zero_hz'], 'Hz')}, "
        f"matched at rc {found['design_rc']:.3f}",
        f"ntf as built at nominal rc with its amplifiers: out-of-band gain {found['built_out_of_band_gain']:.3f}, "
        f"zeros at {engineering(found['built_zero_hz'], 'Hz')}, radius {found['built_zero_radius']:.5f}",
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
        f"  phase margins costed: {', '.join(f'{value:g}' for value in amplifier['costed_phase_margin_deg'])} "
        f"degrees; every point meets the criterion up to "
        + (f"{amplifier['upper_edge_deg']:g} degrees" if amplifier["upper_edge_deg"] else "none of them"),
        "  G tried: " + ", ".join(f"{engineering(value, 'Hz')} worst {cost:.2f} +- {error:.2f} dB"
                                  f"{'' if met else ' (window missed)'}, search short by {short:.2f} dB, least "
                                  f"{least:.2f} dB over the span"
                                  for value, cost, error, met, short, least in
                                  zip(amplifier["grid_hz"], amplifier["grid_worst_cost_db"],
                                      amplifier["grid_worst_error_db"], amplifier["grid_met"],
                                      amplifier["grid_search_shortfall_db"], amplifier["grid_least_sqnr_db"])),
        "  untracked, gbw fixed whatever the rc: " + ", ".join(
            f"{spread:g} G worst {cost:.2f} dB at rc {rc:g}" for spread, cost, rc in
            zip(amplifier["untracked_spread"], amplifier["untracked_worst_cost_db"], amplifier["untracked_worst_rc"])),
    ]
    for margins, label in ((amplifier["phase_margin_deg"], "the window's phase margins"),
                           ([value for value in amplifier["costed_phase_margin_deg"]
                             if value > amplifier["phase_margin_deg"][1]], "the phase margins above it")):
        rows = window_grid(amplifier, margins)
        if not rows:
            continue
        lines += [f"  cost in dB by rc and gbw times rc over G, mean plus two standard errors, the worst of {label} "
                  f"({', '.join(f'{value:g}' for value in margins)} degrees) and both retimings:",
                  "  rc     " + "".join(f"{factor:<8g}" for factor in amplifier["factors"]),
                  *[f"  {rc:<6g} " + "".join(f"{value:<8.2f}" for value in row) for rc, row in rows]]
    lines += [
        f"  fit of c2, rz, divider and dac2_ratio to l[1..{amplifier['fit_samples']}] of the ideal loop, first "
        f"{amplifier['fit_early_samples']} weighted {amplifier['fit_early_weight']:g}: rms residual "
        f"{amplifier['fit_residual']:.2e}, largest {amplifier['fit_largest_error']:.2e} of the largest sample, "
        f"resonator angle off by {amplifier['fit_resonator_error']:.1e} rad",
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
        met = "" if sweep["amplifier_sqnr_db"][index] >= sweep["target_db"][index] else "  miss"
        lines.append(f"{rc:<6} {sweep['sqnr_db'][index]:13.2f}   {sweep['sqnr_error_db'][index]:5.2f}   "
                     f"{sweep['target_db'][index]:6.1f}   {sweep['amplifier_sqnr_db'][index]:12.2f}   "
                     f"{sweep['amplifier_sqnr_error_db'][index]:5.2f}   {sweep['peak_v1_v'][index]:9.3f}   "
                     f"{sweep['peak_v2_v'][index]:9.3f}   {yes(sweep['stable'][index]):<6}   "
                     f"{yes(sweep['within_swing'][index])}{met}")
    gaps = span.shortfall(dict(zip(sweep["rc"], sweep["amplifier_sqnr_db"])),
                          dict(zip(sweep["rc"], sweep["target_db"])))
    worst = span.worst(gaps)
    lines.append(f"largest shortfall of the loop with its amplifiers {gaps[worst]:.2f} dB, at rc {worst}")
    lines += ["", f"trim: k from {bank['k_low']:g} to {bank['k_high']:g} in {bank['codes'] - 1} steps of "
                  f"{bank['step']:.4f}, threshold {bank['threshold']:g} times nominal rc, reset code "
                  f"{bank['reset_code']} (k {bank['k_low'] + bank['step'] * bank['reset_code']:.4f})",
              f"  c1: {engineering(bank['c1_fixed'], 'F')} fixed and "
              f"{', '.join(engineering(part, 'F') for part in bank['c1_parts'])} switched",
              f"  c2: {engineering(bank['c2_fixed'], 'F')} fixed and "
              f"{', '.join(engineering(part, 'F') for part in bank['c2_parts'])} switched",
              f"  residual over untrimmed rc {bank['untrimmed'][0]:g} to {bank['untrimmed'][1]:g}: "
              f"{bank['residual_least']:.4f} to {bank['residual_greatest']:.4f}",
              f"  untrimmed rc   code   k        residual   with G/rc dB   error ({bank['records']} records)"]
    for index, rc in enumerate(bank["rc"]):
        lines.append(f"  {rc:<14g} {bank['code'][index]:<6} {bank['k'][index]:<8.4f} {bank['residual'][index]:<10.4f} "
                     f"{bank['sqnr_db'][index]:12.2f}   {bank['sqnr_error_db'][index]:5.2f}")
    lines += ["", f"reset code {reset['code']} (k {reset['k']:.4f}), effective rc {reset['span'][0]:.3f} to "
                  f"{reset['span'][1]:.3f} over the untrimmed span, amplifiers at G over the effective rc "
                  f"({reset['records']} records)",
              "  rc     with G/rc dB   error   v1 peak V   v2 peak V   stable   swing"]
    for index, rc in enumerate(reset["rc"]):
        lines.append(f"  {rc:<6g} {reset['sqnr_db'][index]:12.2f}   {reset['sqnr_error_db'][index]:5.2f}   "
                     f"{reset['peak_v1_v'][index]:9.3f}   {reset['peak_v2_v'][index]:9.3f}   "
                     f"{yes(reset['stable'][index]):<6}   {yes(reset['within_swing'][index])}"
                     f"{'' if reset['stable'][index] else '  unstable'}")
    lines += ["", f"overload at {overload['supply_v']} V, 0 dBFS for {overload['burst_periods']} periods, worst of "
                  f"{overload['records']} records, back within 5% of the tone's own excursions:"]
    for index, rc in enumerate(overload["rc"]):
        recovery = (f"recovers in {overload['recovery_periods'][index]} periods" if overload["recovered"][index]
                    else f"does not recover within {overload['recovery_periods'][index]} periods")
        lines.append(f"  {'reset code, effective ' if overload['reset'][index] else ''}rc {rc:g}: v1 and v2 reach "
                     f"{overload['burst_peak_v1_v'][index]:.2f} and {overload['burst_peak_v2_v'][index]:.2f} V, "
                     f"{recovery}")
    lines += ["", f"slew limits at {limit['supply_v']} V, as the slew rate the bias must give at nominal rc "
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
    lines.append(f"  at the reset code, effective rc {limit['reset_rc']:g}, where only recovery is asked: first "
                 f"{limit['reset_slew1_v_per_s'] / 1e6:.3g} V/us, second {limit['reset_slew2_v_per_s'] / 1e6:.3g} V/us "
                 f"at that rc")
    lines += [f"  rz step cost at rc {rc:g}: {cost:.2f} dB +- {error:.2f} (slewing and tanh input pairs at G/rc and "
              f"the slew rate over rc, against the linear loop at that gbw)"
              for rc, cost, error in zip(limit["rz_step_rc"], limit["rz_step_cost_db"], limit["rz_step_error_db"])]
    return "\n".join(lines)
