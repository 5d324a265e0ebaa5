import csv
import sys
from pathlib import Path

import numpy as np

from hyaline_loop.benches import number, run_log, settings
from hyaline_loop.files import BuildError
from hyaline_loop.loop import delay as model

# the deck's sweep: overdrive beyond the trip point, three points a decade from 10 uV to 100 mV
OVERDRIVES = (1e-5, 2.2e-5, 4.6e-5, 1e-4, 2.2e-4, 4.6e-4, 1e-3, 2.2e-3, 4.6e-3, 1e-2, 2.2e-2, 4.6e-2, 1e-1)
# common mode shifts from vdd/2, volts
SHIFTS = (-1.0, 0.0, 1.0)
SIGNS = (-1, 1)
# the bench's fit of d0, d1 and x1 must give every measured delay within this share; a StrongARM's delay goes as
# the logarithm of the input, which the power law follows within 3.2% over 10 uV to 100 mV (tt)
FIT_TOLERANCE = 0.05
TABLE = "delay_table.csv"
# a common mode at which the latch gives no decision within the half period reads as this delay, a lower bound
UNDECIDED_NS = 125.0


def parse(text):
    """Trip points by common-mode shift, delays and retiming delays by (shift, sign, overdrive), the
    kickback charges by sign, and the shifts at which the latch gave no decision."""
    trips, delays, retimes, kicks, undecided = {}, {}, {}, {}, set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("trip_point", "undecided_point", "delay_point", "kickback_point"):
            continue
        values = [number(word, line) for word in words[1:]]
        if words[0] == "trip_point" and len(values) == 3:
            trips[values[0]] = (values[1], values[2])
        elif words[0] == "undecided_point" and len(values) == 3:
            undecided.add(values[0])
        elif words[0] == "delay_point" and len(values) == 5:
            key = (values[0], int(values[1]), values[2])
            delays[key], retimes[key] = values[3], values[4]
        elif words[0] == "kickback_point" and len(values) == 3:
            kicks[int(values[0])] = (values[1], values[2])
        else:
            raise BuildError(f"can't read '{line.strip()}'")
    if 0.0 in undecided:
        raise BuildError("the latch gave no decision within the half period at vdd/2")
    missing = [f"{shift:g} V" for shift in SHIFTS if shift not in trips and shift not in undecided]
    missing += [f"{overdrive:g} V of sign {sign} at {shift:g} V" for shift in SHIFTS if shift in trips
                for sign in SIGNS for overdrive in OVERDRIVES if (shift, sign, overdrive) not in delays]
    missing += [f"kickback of sign {sign}" for sign in SIGNS if sign not in kicks]
    if missing:
        raise BuildError(f"the run log lacks {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    for key, value in delays.items():
        if not value > 0 or not retimes[key] > 0:
            raise BuildError(f"a delay of {value:g} s or a retiming of {retimes[key]:g} s at {key} is not positive")
    return trips, delays, retimes, kicks, undecided


def worst(delays, overdrive, shifts=SHIFTS):
    """The largest delay at one overdrive over both signs and the common modes of shifts."""
    return max(value for (shift, _, level), value in delays.items() if level == overdrive and shift in shifts)


def hysteresis(trips):
    """The largest difference between the trip points after a low and after a high decision, volts."""
    return max(abs(after_low - after_high) for after_high, after_low in trips.values())


def table(delays, shift=0.0):
    """Delay against overdrive at one common mode, the mean of both signs, for the fit."""
    inputs = np.array(OVERDRIVES)
    return inputs, np.array([np.mean([delays[(shift, sign, overdrive)] for sign in SIGNS]) for overdrive in inputs])


def figures(text):
    trips, delays, retimes, kicks, undecided = parse(text)
    inputs, means = table(delays)
    try:
        fitted = model.fit(inputs, means, FIT_TOLERANCE)
    except ValueError as error:
        raise BuildError(f"fit of d0, d1 and x1: {error}") from None
    misfit = np.abs(fitted.seconds(inputs) / means - 1).max()
    stuck = UNDECIDED_NS if undecided else 0.0
    return {"delay_1mv_ns": max(worst(delays, 1e-3) * 1e9, stuck),
            "delay_10uv_ns": max(worst(delays, 1e-5) * 1e9, stuck),
            "delay_1mv_centre_ns": worst(delays, 1e-3, (0.0,)) * 1e9,
            "delay_10uv_centre_ns": worst(delays, 1e-5, (0.0,)) * 1e9,
            "undecided_common_modes": len(undecided),
            "retime_ns": max(retimes.values()) * 1e9, "hysteresis_mv": hysteresis(trips) * 1e3,
            "offset_uv": max(abs(sum(pair) / 2) for pair in trips.values()) * 1e6,
            "kickback_inp_fc": max(abs(pair[0]) for pair in kicks.values()),
            "kickback_inm_fc": max(abs(pair[1]) for pair in kicks.values()),
            "d0_ns": fitted.d0 * 1e9, "d1": fitted.d1, "x1": fitted.x1, "fit_misfit_pct": 100 * misfit}, \
        (inputs, means)


def write_table(path, inputs, means):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["input_v", "delay_s"])
        writer.writerows([f"{value:.6g}", f"{mean:.6g}"] for value, mean in zip(inputs, means))


def main(environment):
    try:
        (folder,) = settings(environment, "SIGNOFF_DIR")
        found, (inputs, means) = figures(run_log(folder))
        write_table(Path(folder, TABLE), inputs, means)
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
