"""The comparator hysteresis that costs the ctdsm loop 0.5 dB of SQNR, the limit of the own row hysteresis."""
import numpy as np

from hyaline_loop.loop import delay, loopfile, simulate, span, spectrum

COST_DB = 0.5
# comparator hysteresis in volts at the comparator input
LEVELS = (0.0, 5e-4, 1e-3, 1.5e-3, 2e-3, 3e-3, 5e-3, 1e-2, 2e-2, 5e-2, 1e-1)


def sqnr(design, hysteresis, records=delay.RECORDS, seed=delay.SEED, supply=delay.RETIMING_SUPPLY):
    """Mean SQNR of the loop as built (amplifiers at G and the design margin, nominal RC, -6 dBFS) with a
    comparator of this hysteresis in volts, at the supply where the comparator input is smallest."""
    loop = loopfile.loop_of(design)
    augmented = span.augmented_at(loop, 1.0, gbw=design["amplifiers"]["gbw_hz"],
                                  phase_margin=design["amplifiers"]["design_phase_margin_deg"])
    bits, _, _ = simulate.simulate(augmented, span.starts(augmented, records, seed), loop["alpha"], loop["beta"],
                                   span.SETTLE + spectrum.POINTS, hysteresis=hysteresis / supply)
    return float(np.mean(spectrum.sqnr(bits[:, span.SETTLE:])))


def crossing(levels, costs, cost=COST_DB):
    """The first level at which the cost reaches cost, by linear interpolation between the grid points."""
    if len(levels) != len(costs) or len(levels) < 2:
        raise ValueError("the hysteresis grid needs two or more levels, each with its cost")
    for (low, low_cost), (high, high_cost) in zip(zip(levels, costs), zip(levels[1:], costs[1:])):
        if high_cost >= cost > low_cost:
            return low + (cost - low_cost) * (high - low) / (high_cost - low_cost)
    raise ValueError(f"no level of the grid up to {levels[-1]:g} V costs {cost} dB")


def limit(design, levels=LEVELS):
    found = [sqnr(design, level) for level in levels]
    costs = [found[0] - value for value in found]
    return crossing(levels, costs), list(zip(levels, found))


if __name__ == "__main__":
    level, table = limit(loopfile.read("sizes/ctdsm.loop.toml"))
    for value, mean in table:
        print(f"hysteresis {value * 1e3:g} mV: mean SQNR {mean:.2f} dB")
    print(f"hysteresis_limit_mv = {level * 1e3:.3g}")
