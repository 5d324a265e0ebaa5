import math
import sys

from hyaline_loop import spice
from hyaline_loop.benches import run_log, settings
from hyaline_loop.blocks import design
from hyaline_loop.files import BuildError


def last(figures_seen, name, log):
    if name not in figures_seen or not math.isfinite(figures_seen[name]):
        raise BuildError(f"{log}: no line '{name} = number'")
    return figures_seen[name]


def judge(current, nominal, tolerance):
    if not (nominal > 0 and tolerance >= 0 and math.isfinite(current)):
        raise BuildError(f"can't judge iq {current} against {nominal} within {tolerance}")
    return int(abs(current - nominal) <= tolerance * nominal)


def main(environment, parameters):
    try:
        corner, folder = settings(environment, "SIGNOFF_CORNER", "SIGNOFF_DIR")
        seen = spice.figures(run_log(folder))
        log = f"{folder}/run.log"
        current = last(seen, "iq_ua", log)
        tolerance = last(seen, "iq_tolerance", log)
        values = design.read(parameters)
        key = f"iq_{corner}_ua"
        if key not in values:
            raise BuildError(f"{parameters}: no {key} for corner {corner}")
        print(f"iq_nominal_ua = {values[key]:.6g}")
        print(f"iq_within = {judge(current, values[key], tolerance)}")
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
