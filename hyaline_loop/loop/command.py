import sys

import numpy as np

from hyaline_loop.loop import choice, circuit, coefficients, large_signal, limits, loopfile, ntf, span


def progress(label, done, total, stream=sys.stderr):
    width = 30
    filled = round(width * done / total)
    stream.write(f"\r{label:<22} [{'#' * filled}{'.' * (width - filled)}] {done}/{total}")
    if done == total:
        stream.write("\n")
    stream.flush()


def peaks(loop, records=span.RECORDS):
    # on the search's seed, so that the reported excursions come from records the fit never saw
    found = [span.run(loop, rc, records=records, seed=choice.SEARCH_SEED).peak for rc in span.SPAN]
    return np.max(found, axis=0)


def derive(parameters, a1, second_scale, alpha=choice.ALPHA, beta=choice.BETA):
    """The loop from the chosen NTF, the first integrator's gain and the second's scale.

    A pulse shorter than a period has both DAC currents raised by one over its width, so
    that it carries the charge of a full-period pulse and the NTF stays the same.
    """
    width = min(beta - alpha, 1.0)
    loop = choice.candidate(*parameters, a1=a1, alpha=alpha, beta=beta, gain=width)
    loop = coefficients.scale_second(loop, second_scale)
    loop["dac1_ratio"] /= width
    loop["dac2_ratio"] /= width
    return loop


def fit_swing(parameters):
    """First integrator gain and second integrator scale that put the larger excursion of
    each output over the span at the peak target."""
    first, _ = peaks(choice.candidate(*parameters))
    a1 = choice.SEARCH_A1 * choice.PEAK_TARGET / first
    _, second = peaks(choice.candidate(*parameters, a1=a1))
    return a1, choice.PEAK_TARGET / second


def design():
    progress("searching the ntf", 0, 1)
    parameters, score = choice.search()
    progress("searching the ntf", 1, 1)
    print(f"chosen: out-of-band gain {parameters[0]:.6g}, zero at {parameters[1]:.6g} of the band edge, "
          f"matched at rc {parameters[2]:.6g}, largest shortfall {score:.3g} dB on the search's records",
          file=sys.stderr)
    a1, second_scale = fit_swing(parameters)
    loop = derive(parameters, a1, second_scale)

    points = []
    for count, rc in enumerate(span.SPAN):
        progress("rc sweep", count, len(span.SPAN))
        points.append(span.run(loop, rc))
    progress("rc sweep", len(span.SPAN), len(span.SPAN))

    progress("amplifier limits", 0, 4)
    rates = limits.slopes(loop)
    slew1, slew2 = limits.slew_limits(loop, rates)
    progress("amplifier limits", 1, 4)
    reference, sweep = limits.gbw_sweep(loop)
    costs = [limits.cost(reference, point) for point in sweep]
    gbw = limits.lowest_passing(limits.GBW_GRID, [c for c, _ in costs], [e for _, e in costs])
    # when even the highest gbw of the grid fails, it stands as the limit and is marked unmet
    gbw_met = gbw is not None
    gbw = gbw if gbw_met else limits.GBW_GRID[-1]
    linear = sweep[limits.GBW_GRID.index(gbw)]
    progress("amplifier limits", 2, 4)
    amplifier = large_signal.Amplifier(gbw, max(slew1, slew2))
    (step_cost, step_error), _ = limits.rz_step_cost(loop, amplifier, linear)
    progress("amplifier limits", 3, 4)
    # the overload runs at 2.7 V, the supply at which the span's excursions are given
    envelope = points[span.SPAN.index(limits.LIMIT_RC)].peak
    recovered, burst = limits.overload(loop, amplifier, envelope)
    progress("amplifier limits", 4, 4)

    numerator, denominator = ntf.synthesize(parameters[0], parameters[1] * np.pi / circuit.OSR)
    return {
        "clock": {"period": circuit.PERIOD, "alpha": loop["alpha"], "beta": loop["beta"], "retime": loop["retime"]},
        "ntf": {"out_of_band_gain": parameters[0], "zero_fraction": parameters[1], "design_rc": parameters[2],
                "zero_hz": ntf.zero_frequency(numerator, circuit.PERIOD), "numerator": list(numerator),
                "denominator": list(denominator), "a1": a1, "second_scale": second_scale,
                "search_shortfall_db": score, "search_seed": choice.SEARCH_SEED,
                "search_records": choice.SEARCH_RECORDS},
        "values": {key: loop[key] for key in loopfile.VALUES},
        "span": {"rc": [point.rc for point in points], "sqnr_db": [round(point.mean, 3) for point in points],
                 "sqnr_error_db": [round(point.error, 3) for point in points],
                 "target_db": [span.TARGETS[point.rc] for point in points],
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
        "limits": {"rc": limits.LIMIT_RC, "supply_v": limits.SLEW_SUPPLY, "gbw_hz": gbw, "gbw_met": gbw_met,
                   "reference_sqnr_db": round(reference.mean, 3), "reference_error_db": round(reference.error, 3),
                   "gbw_grid_hz": list(limits.GBW_GRID), "gbw_cost_db": [round(c, 3) for c, _ in costs],
                   "gbw_error_db": [round(e, 3) for _, e in costs],
                   "slew1_v_per_s": slew1, "slew2_v_per_s": slew2, "slope1_v_per_s": rates[0],
                   "slope2_v_per_s": rates[1], "rz_step_v": rates[2], "rz_step_cost_db": round(step_cost, 3),
                   "rz_step_error_db": round(step_error, 3)},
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


def table(design):
    clock, found, values = design["clock"], design["ntf"], design["values"]
    sweep, overload, limit = design["span"], design["overload"], design["limits"]
    frequency, damping = resonator(design)
    lines = [
        f"clock {engineering(1 / clock['period'], 'Hz')}, NRZ pulse from {clock['alpha']:.4f} to {clock['beta']:.4f} "
        f"periods (retiming {engineering(clock['retime'], 's')})",
        f"ntf: out-of-band gain {found['out_of_band_gain']:.3f}, zeros at {engineering(found['zero_hz'], 'Hz')}, "
        f"matched at rc {found['design_rc']:.3f}",
        f"resonator at nominal rc: {engineering(frequency, 'Hz')}, poles {100 * damping:.2f}% of their magnitude "
        f"off the imaginary axis",
        "",
        "value       nominal rc",
    ]
    units = {"r1": "ohm", "r2": "ohm", "rz": "ohm", "divider_ohm": "ohm", "c1": "F", "c2": "F"}
    for key in loopfile.VALUES:
        shown = engineering(values[key], units[key]) if key in units else f"{values[key]:.5g}"
        lines.append(f"{key:<11} {shown}")
    lines += ["", f"rc     sqnr dB   error   target   v1 peak V   v2 peak V   stable   swing "
                  f"({sweep['records']} records, {sweep['tone_dbfs']:g} dBFS, {sweep['supply_v']} V)"]
    for index, rc in enumerate(sweep["rc"]):
        met = "" if sweep["sqnr_db"][index] >= span.TARGETS[rc] else "  miss"
        lines.append(f"{rc:<6} {sweep['sqnr_db'][index]:7.2f}   {sweep['sqnr_error_db'][index]:5.2f}   "
                     f"{span.TARGETS[rc]:6.1f}   {sweep['peak_v1_v'][index]:9.3f}   {sweep['peak_v2_v'][index]:9.3f}"
                     f"   {'yes' if sweep['stable'][index] else 'no':<6}   {'yes' if sweep['within_swing'][index] else 'no'}"
                     f"{met}")
    gaps = span.shortfall(dict(zip(sweep["rc"], sweep["sqnr_db"])))
    worst = span.worst(gaps)
    lines.append(f"largest shortfall {gaps[worst]:.2f} dB, at rc {worst}")
    recovery = (f"{overload['recovery_periods']} periods" if overload["recovered"]
                else f"not within {overload['recovery_periods']} periods")
    lines += ["", f"overload at rc {overload['rc']} and {overload['supply_v']} V, 0 dBFS for "
                  f"{overload['burst_periods']} periods (v1 and v2 reach {overload['burst_peak_v'][0]:.2f} and "
                  f"{overload['burst_peak_v'][1]:.2f} V): recovers in {recovery} (worst of {overload['records']}), "
                  f"back within 5% of the tone's own excursions",
              "", f"limits at rc {limit['rc']}, {limit['supply_v']} V for the slew rates",
              f"  gbw            {engineering(limit['gbw_hz'], 'Hz')} (mean cost plus two standard errors "
              f"{'under' if limit['gbw_met'] else 'NOT under, even at the top of the grid,'} {limits.COST_LIMIT:g} dB)",
              f"  slew, first    {limit['slew1_v_per_s'] / 1e6:.3g} V/us (largest slope of v1)",
              f"  slew, second   {limit['slew2_v_per_s'] / 1e6:.3g} V/us (rz step {limit['rz_step_v']:.3f} V and "
              f"ramp {limit['slope2_v_per_s'] / 1e6:.3g} V/us)",
              f"  rz step cost   {limit['rz_step_cost_db']:.2f} dB +- {limit['rz_step_error_db']:.2f} "
              f"(slewing and tanh input pairs against the linear loop at that gbw)"]
    return "\n".join(lines)
