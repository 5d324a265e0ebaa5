import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hyaline_loop.files import BuildError
from hyaline_loop.gmid import lookup, ota
from hyaline_loop.optimise import reference

SUPPLIES = (2.7, 3.6)
OBJECTIVE_SUPPLY = 2.7
SLOW_CORNER = "ss_cold"
# at ss and -40 C silicon's reference current is 0.79 to 0.85 of what the simulator gives
SLOW_SLEW_FACTOR = 1.27
GAIN_DB = 60.0
IQ_WINDOW = 0.3
IQ_SIGMAS = 3.0
# three sigma of the calibrated spread is kept under this, inside the iq bench's window of IQ_WINDOW
IQ_LIMIT = 0.25

# margins from the hand equations against sign-off on the hand-sized ota (the document gm/ID tables,
# section Against sign-off): GBW within 3.4%, gain 0.3 V from a rail up to 3.1 dB low, quiescent current 2 to
# 13% high. The phase margins are predicted for the extracted cell: the hand equations with the wiring of an
# extracted layout, calibrated at each corner against extracted runs of an earlier design, and the margin is
# what that calibration may not carry to another design. Between two designs four times apart in gate area
# the simulated less predicted margin moved by 2.4 to 2.5 degrees in each use (the document optimiser,
# section Calibration); the layout of a new design moves too, so 3 degrees below and 1.5 degrees above,
# where a miss costs only a slower loop
GBW_MARGIN = 0.034
PM_MARGIN_DEG = 3.0
PM_HIGH_MARGIN_DEG = 1.5
GAIN_MARGIN_DB = 3.1
# no sign-off figure holds the slew rate, the linear range or the headroom yet. The slew rate is a tail
# current over the Miller capacitance, so it takes the largest current error, that of the quiescent current
SLEW_MARGIN = 0.13
EXCURSION_MARGIN = 0.034
HEADROOM_V = 0.05
# the first virtual ground after a DAC edge: the step bench's ramp before the edge is a third of the one after,
# at the -6 dBFS tone's peak of half full scale, and the spike starts from it. On the extracted cell of
# calibration round 2 the edge scale lay within 5.38 to 5.60 over the seven corners; on round 1's the spike hid
# under the ramp, and the largest scale that its reading allowed lay 5% under round 2's at ss_hot and 2.7 V
# (the document optimiser, section Virtual-ground edge), so 10%
BEFORE_EDGE = 1 / 3
EDGE_MARGIN = 0.10
# the first ota's share of the in-band noise of the Modulator section: about 90 uV for quantisation and device
# noise together at 70 dB and -6 dBFS at 2.7 V, shares added in power. The loop's least SQNR with its
# amplifiers, 73.3 dB, leaves 62 uV of quantisation noise, bias and dac take up to 40 uV, and r1 gives 7 uV,
# so 51 uV remain; the ota takes 50 uV at every supply. The hand figure was 20% under a .noise run of the
# loop bench's first integrator at tt and 2.7 V (the document gm/ID tables, section Noise), hence the margin
NOISE_SHARE_V = 50e-6
NOISE_MARGIN = 0.20

# three ota take at most a third of the modulator's 0.2 mm2, at the hand-sized layout's 12189 um2 for its
# 956 um2 of gates and 800 um2 of Miller capacitors
MODULATOR_AREA_UM2 = 200000.0
OTA_SHARE = 1 / 3
LAYOUT_RATIO = 12189.0 / (956.0 + 800.0)
AREA_UM2 = MODULATOR_AREA_UM2 * OTA_SHARE / 3 / LAYOUT_RATIO

KINDS = ("gbw_low", "gbw_high", "pm_low", "pm_high", "slew", "gain_low", "gain_high", "excursion", "edge",
         "noise", "headroom", "iq_spread", "area", "solved")


@dataclass(frozen=True)
class Loop:
    """What the study takes from the loop file."""
    gbw_hz: float
    window: tuple
    # the phase margins from the loop file, the lowest costed and the upper edge up to which every point meets
    pm_low: float
    pm_high: float
    values: dict
    limits_supply: float
    slew_v_per_s: float
    slope_rc: tuple
    slope1_v_per_s: tuple


def read_loop(path):
    # imported here so that a garbled file gives one clear error
    from hyaline_loop.loop import loopfile
    table = loopfile.read(path)
    amplifiers, limits, values = table["amplifiers"], table["limits"], table["values"]
    if not amplifiers["met"]:
        raise BuildError(f"{path}: the loop file's amplifier window is not met, so it gives no G to size for")
    low, required = amplifiers["phase_margin_deg"]
    high = amplifiers["upper_edge_deg"]
    costed = amplifiers["costed_phase_margin_deg"]
    if isinstance(high, bool) or not isinstance(high, (int, float)) or high not in costed or high < required \
            or low not in costed:
        raise BuildError(f"{path}: amplifiers.upper_edge_deg = {high!r} is not a costed phase margin of "
                         f"{costed!r} at or above the window's {required!r} degrees")
    design = {"r1_ohm": values["r1"], "c1_f": values["c1"], "r2_ohm": values["r2"], "c2_f": values["c2"],
              "rz_ohm": values["rz"], "divider_ohm": values["divider_ohm"], "fs_ratio": values["fs_ratio"],
              "dac1_ratio": values["dac1_ratio"]}
    return Loop(float(amplifiers["gbw_hz"]), tuple(amplifiers["window"]), float(low), float(high), design,
                float(limits["supply_v"]),
                max(float(limits["slew1_v_per_s"]), float(limits["slew2_v_per_s"])),
                tuple(float(rc) for rc in limits["rc"]), tuple(float(slope) for slope in limits["slope1_v_per_s"]))


def check_tables(folder=lookup.FOLDER, mismatch=None):
    """Every table the study reads, loaded once, so that a missing or garbled one stops it before it runs."""
    for device in lookup.DEVICES:
        for process, temp in sorted(set(lookup.CORNERS.values())):
            try:
                ota.table(device, process, temp, folder)
            except ValueError as error:
                raise BuildError(str(error)) from None
    for corner in lookup.CORNERS:
        ota.noise_tables(corner, Path(folder) / "noise")
    return read_mismatch(Path(folder) / "mismatch.toml" if mismatch is None else mismatch)


def read_mismatch(path):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path}: no mismatch coefficients; run make tables")
    try:
        table = tomllib.loads(path.read_text())
        found = {device: (float(table[device]["avt_mv_um"]), float(table[device]["abeta_pct_um"]))
                 for device in lookup.DEVICES}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BuildError(f"{path}: not the mismatch coefficients ({error})") from None
    if not all(avt > 0 and abeta >= 0 and math.isfinite(avt) for avt, abeta in found.values()):
        raise BuildError(f"{path}: a coefficient is not a positive number")
    return found


def slope_at(loop, rc, vdd):
    """The first integrator's largest output slope at an RC, scaled from the loop file's supply to vdd."""
    order = np.argsort(loop.slope_rc)
    rcs, slopes = np.array(loop.slope_rc)[order], np.array(loop.slope1_v_per_s)[order]
    slope = math.exp(float(np.interp(math.log(rc), np.log(rcs), np.log(slopes))))
    return slope * vdd / loop.limits_supply


def slew_needed(loop, corner, rc, vdd):
    """The slew limit referred to nominal RC, taken at the corner's rc and supply."""
    needed = loop.slew_v_per_s / rc * vdd / loop.limits_supply
    return needed * (SLOW_SLEW_FACTOR if corner == SLOW_CORNER else 1.0)


def supply_current(parts, point):
    """Current into vdd and vddo with the output at mid-rail: the bias branches, the pmos tail, both
    summing sources (which carry the nmos tail) and the class-ab output."""
    ibias, branch = point["ibias"], point["branch_n"]
    small = sum(parts[name].width / parts["mb0"].width for name in ("mb2", "mb3")) * ibias
    small += sum(parts[name].width / parts["mb4"].width for name in ("mb5", "mb6")) * branch
    return (ibias + branch + small + point["tail_p"] + point["fold_top"] + point["fold_mirror"]
            + point["gates"].output_p)


def evaluate_point(sizes, reference_design, corner, vdd, loop, folder=lookup.FOLDER, bias=None, gbw_scale=1.0,
                   wiring=None, edge_scale=1.0):
    """Hand figures of ota at one corner and supply, biased from the reference, or from `bias` in A, with the
    layout's wiring when given; the crossover and the spike at a DAC edge are scaled by the calibration's."""
    conditions = ota.conditions(corner, vdd, folder=folder)
    res, cap = reference.corner_passives(corner)
    rc = reference.rc(corner, r1_ohm=loop.values["r1_ohm"])
    if bias is None:
        bias = reference.current_at(reference_design, conditions.nfet, res)
    # the swing bench's DAC current, through a copy of r1 at the corner
    idac = loop.values["fs_ratio"] * loop.values["dac1_ratio"] * vdd / reference.r1_at(res, loop.values["r1_ohm"])
    rail = ota.Rail(loop.values["r2_ohm"], idac)
    uses = ota.uses(loop.values)
    slope = slope_at(loop, rc, vdd)
    hand = ota.evaluate(sizes, conditions, uses, rail, ibias=bias, slopes={"int1": slope}, wiring=wiring,
                        noise_tables=ota.noise_tables(corner, Path(folder) / "noise"))

    # the folded amplifier again, from lookups that are now cached, for the GBW as gbw_tracking reads it
    parts = ota.devices(sizes, conditions)
    point = ota.operating_point(parts, vdd, bias)
    point["ibias"] = bias
    point["branch_n"] = parts["mb1"].current(point["vsg_ref"], vdd - point["vgs_ref"])
    first = ota.first_stage(parts, point)
    output = ota.output_stage(parts, point, point["gates"])
    folded = ota.folded(first, output, ota.mim(sizes, "cmp", cap), ota.mim(sizes, "cmn", cap), wiring)
    crossing = hand["uses"]["int1"]["crossover_hz"]
    reading = crossing / 5 * abs(ota.return_ratio(folded, uses[0], crossing / 5)) * gbw_scale
    margins = [use["phase_margin_deg"] for use in hand["uses"].values()]
    return {"corner": corner, "vdd": vdd, "rc": rc, "ibias_a": bias, "gbw_read_hz": reading,
            "gbw_rc_ratio": reading * rc / loop.gbw_hz, "crossover_hz": crossing,
            "pm_int1_deg": hand["uses"]["int1"]["phase_margin_deg"],
            "pm_int2_deg": hand["uses"]["int2"]["phase_margin_deg"],
            "pm_follower_deg": hand["uses"]["follower"]["phase_margin_deg"],
            "pm_least_deg": min(margins), "pm_most_deg": max(margins),
            "slew_v_per_s": min(hand["slew_rise_v_per_s"], hand["slew_fall_v_per_s"]),
            "slew_needed_v_per_s": slew_needed(loop, corner, rc, vdd),
            "gain_db": hand["gain_db"], "gain_low_db": hand["gain_low_db"], "gain_high_db": hand["gain_high_db"],
            # the calibrated crossover, and the spike at a DAC edge less the ramp before it
            "excursion_v": hand["uses"]["int1"]["excursion_v"] / gbw_scale,
            "edge_v": hand["spike_v"] * edge_scale - BEFORE_EDGE * hand["uses"]["int1"]["excursion_v"] / gbw_scale,
            "noise_v": hand["noise_band_v"],
            "linear_v": min(hand["linear_n_v"], hand["linear_p_v"]),
            "headroom_v": min(hand["headroom_n_v"], hand["headroom_p_v"]),
            "iq_a": hand["iq_a"], "supply_a": supply_current(parts, point), "idac_a": rail.current}


def violations(figures, loop):
    """Each limit at one point as a number that is at most zero when the limit is met."""
    low, high = loop.window
    ratio = figures["gbw_rc_ratio"]
    return {"gbw_low": low * (1 + GBW_MARGIN) - ratio,
            "gbw_high": ratio - high * (1 - GBW_MARGIN),
            "pm_low": (loop.pm_low + PM_MARGIN_DEG - figures["pm_least_deg"]) / 10,
            "pm_high": (figures["pm_most_deg"] - loop.pm_high + PM_HIGH_MARGIN_DEG) / 10,
            "slew": 1 - figures["slew_v_per_s"] / (figures["slew_needed_v_per_s"] * (1 + SLEW_MARGIN)),
            "gain_low": (GAIN_DB + GAIN_MARGIN_DB - figures["gain_low_db"]) / 10,
            "gain_high": (GAIN_DB + GAIN_MARGIN_DB - figures["gain_high_db"]) / 10,
            "excursion": figures["excursion_v"] * (1 + EXCURSION_MARGIN) / figures["linear_v"] - 1,
            "edge": figures["edge_v"] * (1 + EDGE_MARGIN) / figures["linear_v"] - 1,
            "noise": figures["noise_v"] * (1 + NOISE_MARGIN) / NOISE_SHARE_V - 1,
            "headroom": (HEADROOM_V - figures["headroom_v"]) / HEADROOM_V}


def worst(values):
    """The key of the largest value and the value; the first of equal ones."""
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def iq_spread(design, coefficients):
    """Relative standard deviation of the class-ab quiescent current from threshold and current-factor mismatch.

    Each translinear loop fixes VGS of its output device as a sum of three other gate-source voltages, so a
    device's mismatch moves the output current by (gm/ID of the output device) times its VGS error, and a
    stack's feeding mirror moves both stack devices by its current error over their gm/ID. The two loops
    share the control current, so with equal sides the quiescent current takes half of each loop's error."""
    sizes, gm_id = design.sizes, design.gm_id

    def single(device, name):
        avt, abeta = coefficients[device]
        root = math.sqrt(sizes[name]["w"] * sizes[name]["l"])
        # the coefficients are for the difference of a pair
        return avt * 1e-3 / math.sqrt(2) / root, abeta * 1e-2 / math.sqrt(2) / root

    def gate_error(device, name, ratio):
        vt, beta = single(device, name)
        return vt * vt + (beta / ratio) ** 2

    loops = {}
    for side, device, stack, feed, diode, control, out in (
            ("n", "nfet", ("md3", "md4"), "mb3", "mb0", "mn9", "mno"),
            ("p", "pfet", ("md1", "md2"), "mb6", "mb4", "mp9", "mpo")):
        variance = sum(gate_error(device, name, gm_id[name]) for name in stack)
        variance += gate_error(device, control, gm_id[control]) + gate_error(device, out, gm_id[out])
        feeder = "pfet" if side == "n" else "nfet"
        mirror = gate_error(feeder, feed, gm_id[feed]) + gate_error(feeder, diode, gm_id[diode])
        current = gm_id[feed] * math.sqrt(mirror)
        variance += (2 * current / gm_id[stack[0]]) ** 2
        loops[side] = gm_id[out] * math.sqrt(variance)
    return 0.5 * math.hypot(loops["n"], loops["p"])


def area_violation(sizes):
    # imported here, since sizing reads the tables' module at import
    from hyaline_loop.optimise import sizing
    gates, capacitors = sizing.gate_area(sizes)
    return (gates + capacitors) / AREA_UM2 - 1


def iq_violation(spread):
    return IQ_SIGMAS * spread / IQ_LIMIT - 1


def iq_penalty(worst_current, spread):
    """Grows as the fourth power of three sigma over the window: a twentieth at half of it, the whole
    current when three sigma fills it."""
    return worst_current * (IQ_SIGMAS * spread / IQ_WINDOW) ** 4
