import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from hyaline_loop.files import BuildError, write_whole
from hyaline_loop.gmid import lookup, ota
from hyaline_loop.gmid import wiring as ota_wiring
from hyaline_loop.optimise import limits, reference, study

PROGRAM = "python3 -m hyaline_loop.optimise.against"
LINE = re.compile(r"^(loop|swing|iq|step) (\w+) (.*?): (.*)$")
# the step bench's figures that the edge calibration reads; its other readings repeat over its uses and are
# printed as ranges
STEP_FIGURES = ("vg1_edge_mv", "vg1_ramp_mv")
FIGURE = re.compile(r"(\w+)=([-+\d.eE]+)")
# what the document asks of the prediction at tt, 27 C and 2.7 V
GAIN_AGREEMENT_DB = 3.0
GBW_AGREEMENT = 0.10
GBW_AGREEMENT_UNCALIBRATED = 0.25
LOOP_GAIN_HZ = 31.25e3
# a calibration round has converged when the predicted phase margin of every use lies this close to the
# extracted one at every corner and supply
PM_AGREEMENT_DEG = 3.0


SPREAD = re.compile(r"^iq (\w+) .*mismatch: iq_ua=[-+\d.eE]+\.\.[-+\d.eE]+\(sigma ([-+\d.eE]+)\),.* "
                    r"iq_nominal_ua=([-+\d.eE]+)")


def log_lines(paths):
    """(path, line) of every line of signoff sim's saved output, stripped; a missing file fails."""
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise BuildError(f"{path}: no output of signoff sim")
        for line in path.read_text().splitlines():
            yield path, line.strip()


def read_spread(paths):
    """The corner and the largest sigma over the mismatch-free current of the iq Monte Carlo lines of the logs,
    which must all be of one corner."""
    found = {}
    for _, line in log_lines(paths):
        match = SPREAD.match(line)
        if match:
            found.setdefault(match[1], []).append(float(match[2]) / float(match[3]))
    if len(found) != 1:
        raise BuildError(f"the iq logs give Monte Carlo lines of {len(found)} corners, not one")
    corner, spreads = found.popitem()
    return corner, max(spreads)


def read_logs(paths):
    """Figures of each bench line of signoff sim's output, by corner and supply; mismatch lines are left out."""
    found = {}
    for path, line in log_lines(paths):
        match = LINE.match(line)
        if match is None or "mismatch" in match[3] or "sample" in match[3]:
            continue
        settings = dict(FIGURE.findall(match[3]))
        if "vdd" not in settings:
            continue
        key = (match[2], float(settings["vdd"]))
        entry = found.setdefault(key, {})
        if "ibias_ota" in settings:
            entry["ibias_ota"] = float(settings["ibias_ota"])
        if match[1] == "step":
            for name in STEP_FIGURES:
                value = re.search(rf"\b{name}=([-+\d.eE]+)(?:,|$)", match[4])
                if value is None:
                    raise BuildError(f"{path}: a step line without a single {name}: '{line}'")
                entry[name] = float(value[1])
            continue
        entry.update({name: float(value) for name, value in FIGURE.findall(match[4])})
    if not found:
        raise BuildError("the logs hold no bench lines of signoff sim")
    return found


def predicted(sizes, loop, corner, vdd, bias, idac, folder=lookup.FOLDER, calibration=None, wiring=None):
    """The hand figures at the bias and DAC current that the simulation ran with."""
    conditions = ota.conditions(corner, vdd, folder=folder)
    _, cap = reference.corner_passives(corner)
    rail = ota.Rail(loop.values["r2_ohm"], idac)
    uses = ota.uses(loop.values)
    hand = ota.evaluate(sizes, conditions, uses, rail, ibias=bias, wiring=wiring)
    parts = ota.devices(sizes, conditions)
    point = ota.operating_point(parts, vdd, bias)
    first = ota.first_stage(parts, point)
    output = ota.output_stage(parts, point, point["gates"])
    folded = ota.folded(first, output, ota.mim(sizes, "cmp", cap), ota.mim(sizes, "cmn", cap), wiring)
    scale = calibration.scale(corner) if calibration else 1.0
    shift = calibration.shift(corner) if calibration else {use: 0.0 for use in study.USES}
    return {"ugf_hz": hand["uses"]["int1"]["crossover_hz"] * scale,
            "pm_int1_deg": hand["uses"]["int1"]["phase_margin_deg"] + shift["int1"],
            "pm_int2_deg": hand["uses"]["int2"]["phase_margin_deg"] + shift["int2"],
            "pm_follower_deg": hand["uses"]["follower"]["phase_margin_deg"] + shift["follower"],
            "gain_low_db": hand["gain_low_db"], "gain_high_db": hand["gain_high_db"],
            "loop_gain_db": 20 * math.log10(abs(ota.return_ratio(folded, uses[0], LOOP_GAIN_HZ))),
            "iq_ua": hand["iq_a"] * 1e6, "spike_mv": hand["spike_v"] * 1e3}


def compare(sizes, loop, simulated, iq_free, bias_default, folder=lookup.FOLDER, calibration=None, wiring=None):
    rows = []
    for corner in ota.specification_corners(ota.LIMITS):
        for vdd in limits.SUPPLIES:
            sim = dict(simulated.get((corner, vdd), {}))
            if not {"ugf_hz", "gain_low_db", "idac_ua"} <= set(sim):
                raise BuildError(f"no loop and swing figures at {corner}, {vdd:g} V in the logs")
            if (corner, vdd) in iq_free:
                sim["iq_ua"] = iq_free[(corner, vdd)]["iq_ua"]
            # the loop bench biases ota from the bias cell and prints that current; earlier logs ran at ibias_ota
            bias = sim["ibias1_ua"] * 1e-6 if "ibias1_ua" in sim else sim.get("ibias_ota", bias_default)
            hand = predicted(sizes, loop, corner, vdd, bias, sim["idac_ua"] * 1e-6, folder, calibration, wiring)
            rows.append((corner, vdd, bias, hand, sim))
    return rows


def table(rows):
    lines = ["| Corner | vdd (V) | ibias (uA) | First integrator crossover (MHz) | PM int1 (deg) | PM int2 | "
             "PM follower | "
             "Gain 0.3 V above vss (dB) | Gain 0.3 V below vdd | Loop gain at 31.25 kHz (dB) | Iq (uA) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, vdd, bias, hand, sim in rows:
        cells = [f"{hand['ugf_hz'] / 1e6:.2f} / {sim['ugf_hz'] / 1e6:.2f}"]
        for key in ("pm_int1_deg", "pm_int2_deg", "pm_follower_deg", "gain_low_db", "gain_high_db", "loop_gain_db"):
            cells.append(f"{hand[key]:.1f} / {sim[key]:.1f}" if key in sim else f"{hand[key]:.1f} / none")
        cells.append(f"{hand['iq_ua']:.2f} / {sim['iq_ua']:.2f}" if "iq_ua" in sim else f"{hand['iq_ua']:.2f} / none")
        lines.append(f"| {corner} | {vdd:g} | {bias * 1e6:.3f} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def edge_scale(edge_mv, ramp_mv, spike_mv):
    """The spike at a DAC edge on the step bench over the hand figure. The virtual ground starts from the ramp
    before the edge, a third of the ramp after it, so the bench's reading is the larger of the ramp after and
    the spike less the ramp before. Where the ramp is the larger the spike is hidden, and the scale is the
    largest that the reading allows."""
    if not (ramp_mv > 0 and spike_mv > 0 and edge_mv > 0):
        raise BuildError(f"an edge reading of {edge_mv:g} mV, a ramp of {ramp_mv:g} mV and a hand spike of "
                         f"{spike_mv:g} mV are not all positive")
    return (max(edge_mv, ramp_mv) + limits.BEFORE_EDGE * ramp_mv) / spike_mv


def calibration_text(rows, command, spread=None):
    """Simulated over predicted crossover at each corner, and simulated less predicted phase margin at each
    corner in each use, each the mean over both supplies; given step bench readings at every point, the edge
    scale in the same way, and given (corner, measured, predicted), the quiescent spread too."""
    gbw, margin, edge = {}, {use: {} for use in study.USES}, {}
    for corner, vdd, bias, hand, sim in rows:
        gbw.setdefault(corner, []).append(sim["ugf_hz"] / hand["ugf_hz"])
        for use in study.USES:
            key = f"pm_{use}_deg"
            margin[use].setdefault(corner, []).append(sim[key] - hand[key])
        if set(STEP_FIGURES) <= set(sim):
            edge.setdefault(corner, []).append(edge_scale(sim["vg1_edge_mv"], sim["vg1_ramp_mv"], hand["spike_mv"]))
    if edge and sum(len(values) for values in edge.values()) != len(rows):
        raise BuildError(f"the step bench gives {sum(len(values) for values in edge.values())} of the "
                         f"{len(rows)} points, where the edge calibration needs all or none")
    lines = [f"# written by {command}", "[gbw]"]
    lines += [f"{corner} = {statistics.fmean(values):.5g}" for corner, values in gbw.items()]
    for use in study.USES:
        lines += ["", f"[pm_deg.{use}]"]
        lines += [f"{corner} = {statistics.fmean(values):.4g}" for corner, values in margin[use].items()]
    if edge:
        lines += ["", "# the step bench's spike at a DAC edge over the hand figure, 2 I1 over gm of mpo and mno", "[edge]"]
        lines += [f"{corner} = {statistics.fmean(values):.4g}" for corner, values in edge.items()]
    if spread is not None:
        corner, measured, predicted = spread
        lines += ["", "[iq_spread]", f'corner = "{corner}"', f"measured = {measured:.4g}", f"predicted = {predicted:.4g}"]
    return "\n".join(lines) + "\n"


def verdict(rows, calibrated):
    corner, vdd, bias, hand, sim = next(row for row in rows if row[0] == "tt" and row[1] == 2.7)
    allowed = GBW_AGREEMENT if calibrated else GBW_AGREEMENT_UNCALIBRATED
    gbw = hand["ugf_hz"] / sim["ugf_hz"] - 1
    gains = [hand[key] - sim[key] for key in ("gain_low_db", "gain_high_db")]
    state = "calibrated" if calibrated else "uncalibrated"
    lines = [f"tt, 2.7 V: crossover {gbw:+.1%} against {allowed:.0%} ({state}), "
             f"gain 0.3 V from vss {gains[0]:+.1f} dB and from vdd {gains[1]:+.1f} dB against {GAIN_AGREEMENT_DB:g} dB"]
    met = abs(gbw) <= allowed and all(abs(gain) <= GAIN_AGREEMENT_DB for gain in gains)
    return lines, met


def agreement(rows, limit=PM_AGREEMENT_DEG):
    """The point and use where the predicted phase margin lies furthest from the simulated one, the first of
    equal ones, its predicted less simulated margin, and whether every point lies within the limit."""
    worst, distance = None, -1.0
    for corner, vdd, bias, hand, sim in rows:
        for use in study.USES:
            key = f"pm_{use}_deg"
            if key not in sim:
                raise BuildError(f"no {key} at {corner}, {vdd:g} V in the logs")
            if abs(hand[key] - sim[key]) > distance:
                worst, distance = (corner, vdd, use, hand[key] - sim[key]), abs(hand[key] - sim[key])
    if worst is None:
        raise BuildError("no points to compare")
    return worst, distance <= limit


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="predicted figures of ota beside signoff sim's")
    parser.add_argument("sizes", help="the sizes that were simulated")
    parser.add_argument("logs", nargs="+", help="output of signoff sim loop swing iq, saved to files")
    parser.add_argument("--iq", action="append", default=[], help="output of the mismatch-free iq run")
    parser.add_argument("--loop", default="sizes/ctdsm.loop.toml")
    parser.add_argument("--tables", default=str(lookup.FOLDER))
    parser.add_argument("--calibration", help="calibration to apply to the prediction")
    parser.add_argument("--wiring", help="the layout's wiring to add to the prediction, for extracted runs")
    parser.add_argument("--write-calibration", help="where to write simulated over predicted at each corner")
    parser.add_argument("--iq-spread", action="append", default=[], help="output of an iq Monte Carlo run at one "
                        "corner, whose largest sigma over the mismatch-free current calibrates the study's spread")
    parser.add_argument("--record", help="the sizing record of the simulated sizes, for the predicted spread")
    parser.add_argument("--round", action="store_true", help="fail unless every predicted phase margin lies within "
                        f"{PM_AGREEMENT_DEG:g} degrees of the simulated one, as a converged calibration round must")
    args = parser.parse_args(argv)
    try:
        with open(args.sizes, "rb") as handle:
            sizes = tomllib.load(handle)
        loop = limits.read_loop(args.loop)
        limits.check_tables(args.tables)
        calibration = None
        if args.calibration:
            from hyaline_loop.optimise import command
            calibration = command.read_calibration(args.calibration)
        wiring = ota_wiring.read(args.wiring) if args.wiring else None
        simulated = read_logs(args.logs)
        iq_free = read_logs(args.iq) if args.iq else {}
        rows = compare(sizes, loop, simulated, iq_free, sizes["bias"]["ibias_ua"] * 1e-6, args.tables, calibration,
                       wiring)
        spread = None
        if args.iq_spread:
            if not args.record:
                raise BuildError("--iq-spread needs the sizing record of the sizes, --record")
            corner, measured = read_spread(args.iq_spread)
            predicted = tomllib.loads(Path(args.record).read_text())["study"]["iq_sigma"]
            spread = (corner, measured, float(predicted))
    except (BuildError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("Each cell is predicted / simulated.")
    print(table(rows))
    lines, met = verdict(rows, calibration is not None)
    if spread is not None:
        lines.append(f"quiescent spread at {spread[0]}: {spread[1]:.2%} measured, {spread[2]:.2%} predicted")
    (corner, vdd, use, difference), agreed = agreement(rows)
    lines.append(f"phase margin, predicted less simulated, furthest at {corner}, {vdd:g} V, {use}: "
                 f"{difference:+.1f} degrees against {PM_AGREEMENT_DEG:g} ({'met' if agreed else 'missed'})")
    met = met and (agreed or not args.round)
    print("\n".join(lines))
    if args.write_calibration:
        command_line = f"{PROGRAM} {' '.join(argv if argv is not None else sys.argv[1:])}"
        print(f"wrote {write_whole(args.write_calibration, calibration_text(rows, command_line, spread))}")
    return 0 if met else 2


if __name__ == "__main__":
    sys.exit(main())
