import math
import re
import sys

from hyaline_loop import spice
from hyaline_loop.benches import run_log, settings
from hyaline_loop.files import BuildError

POINT = re.compile(r"^\s*swing_point\b(.*)$")


def points(text):
    found = {"low": {}, "high": {}}
    for line in text.splitlines():
        match = POINT.match(line)
        if not match:
            continue
        words = match[1].split()
        try:
            side, distance, gain = words[0], float(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise BuildError(f"can't read '{line.strip()}'") from None
        if side not in found or len(words) != 3 or not (math.isfinite(distance) and math.isfinite(gain)):
            raise BuildError(f"can't read '{line.strip()}'")
        if distance in found[side]:
            raise BuildError(f"two points at {distance} V on the {side} side")
        found[side][distance] = gain
    for side, table in found.items():
        if len(table) < 2:
            raise BuildError(f"fewer than two swing points on the {side} side")
    return found


def edge(table, floor):
    # walk from the middle of the range toward the rail and stop at the first point under the floor
    ordered = sorted(table.items(), reverse=True)
    if ordered[0][1] < floor:
        return None
    for (inner, inner_gain), (outer, outer_gain) in zip(ordered, ordered[1:]):
        if outer_gain < floor:
            return outer + (floor - outer_gain) * (inner - outer) / (inner_gain - outer_gain)
    return ordered[-1][0]


def figures(text, vdd):
    seen = spice.figures(text)
    if "gain_floor_db" not in seen:
        raise BuildError("no line 'gain_floor_db = number'")
    floor = seen["gain_floor_db"]
    found = points(text)
    low = edge(found["low"], floor)
    high = edge(found["high"], floor)
    return {"swing_low_v": vdd / 2 if low is None else low,
            "swing_high_v": vdd / 2 if high is None else vdd - high}


def main(environment):
    try:
        folder, vdd = settings(environment, "SIGNOFF_DIR", "SIGNOFF_VDD")
        text = run_log(folder)
        try:
            supply = float(vdd)
        except ValueError:
            raise BuildError(f"SIGNOFF_VDD = {vdd!r} is not a number") from None
        for name, value in figures(text, supply).items():
            print(f"{name} = {value:.4f}")
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
