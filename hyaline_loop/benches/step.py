from hyaline_loop.benches import number, post
from hyaline_loop.files import BuildError

SLEWING = ("follower", "int1")
SENSES = ("rise", "fall")
CASES = ("edge", "ramp")
# the deck steps by 1 V; an output that moves by less than half of it has not followed the step
LEAST_STEP_V = 0.5


def parse(text):
    """Output steps by (use, sense) as (start, end, t20, t80), peak slopes of the second integrator by sense,
    and the first virtual ground's largest and least distance from vcm by (case, sense)."""
    kinds = {"step_point": (SLEWING, 4, {}), "slope_point": (("int2",), 1, {}), "ground_point": (CASES, 2, {})}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in kinds:
            continue
        names, count, found = kinds[words[0]]
        if len(words) != 3 + count or words[1] not in names or words[2] not in SENSES:
            raise BuildError(f"can't read '{line.strip()}'")
        key = (words[1], words[2])
        if key in found:
            raise BuildError(f"two lines of {words[0]} {words[1]} {words[2]}")
        found[key] = tuple(number(word, line) for word in words[3:])
    missing = [f"{kind} {name} {sense}" for kind, (names, _, found) in kinds.items()
               for name in names for sense in SENSES if (name, sense) not in found]
    if missing:
        raise BuildError(f"the run log lacks {', '.join(missing)}")
    return kinds["step_point"][2], kinds["slope_point"][2], kinds["ground_point"][2]


def slew(start, end, early, late, sense):
    """Slope between 20% and 80% of an output step, V/s, from its levels and the times of those crossings."""
    moved = end - start if sense == "rise" else start - end
    if not moved >= LEAST_STEP_V:
        raise BuildError(f"the output moved by {end - start:+.3g} V on the {sense}, "
                         f"not {LEAST_STEP_V} V or more in that sense")
    if not late > early:
        raise BuildError(f"the 80% crossing at {late:.4g} s is not after the 20% crossing at {early:.4g} s")
    return 0.6 * moved / (late - early)


def peak(value, sense):
    """A peak slope in the sense of its step, V/s."""
    along = value if sense == "rise" else -value
    if not along > 0:
        raise BuildError(f"the second integrator's output never moved in the sense of its {sense} "
                         f"(peak slope {value:.4g} V/s)")
    return along


def farthest(readings):
    """The largest distance from vcm over (largest, least) pairs of readings, volts."""
    for high, low in readings:
        if high < low:
            raise BuildError(f"a largest reading of {high:.4g} V under the least of {low:.4g} V")
    return max(max(abs(high), abs(low)) for high, low in readings)


def figures(text):
    steps, slopes, grounds = parse(text)
    found = {}
    for use in SLEWING:
        for sense in SENSES:
            found[f"{use}_slew_{sense}_v_per_us"] = slew(*steps[(use, sense)], sense) / 1e6
    for sense in SENSES:
        found[f"int2_slope_{sense}_v_per_us"] = peak(slopes[("int2", sense)][0], sense) / 1e6
    for case in CASES:
        found[f"vg1_{case}_mv"] = farthest([grounds[(case, sense)] for sense in SENSES]) * 1e3
    found["vg1_edge_term_mv"] = found["vg1_edge_mv"] - found["vg1_ramp_mv"]
    return found


def main(environment):
    return post(environment, lambda text, folder: figures(text))
