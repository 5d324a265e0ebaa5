import argparse
import math
import sys
import time
import tomllib
from pathlib import Path

from hyaline_loop.files import BuildError, read_toml
from hyaline_loop.gmid import lookup, ota
from hyaline_loop.gmid import wiring as ota_wiring
from hyaline_loop.optimise import limits, output, sizing, study

PROGRAM = "python3 -m hyaline_loop.optimise"
HAND_BIAS_A = 2e-6


def read_calibration(path):
    table = read_toml(path, "no calibration file")
    found = study.Calibration(source=str(path))
    corners = set(ota.specification_corners(ota.LIMITS))
    margins = table.get("pm_deg")
    if not isinstance(margins, dict):
        raise BuildError(f"{path}: no [pm_deg] tables")
    for name, entries, target in [("gbw", table.get("gbw"), found.gbw)] + [
            (f"pm_deg.{use}", margins.get(use), found.pm_deg.setdefault(use, {})) for use in study.USES]:
        if not isinstance(entries, dict) or set(entries) != corners:
            raise BuildError(f"{path}: [{name}] must give every corner, {', '.join(sorted(corners))}")
        for corner, value in entries.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BuildError(f"{path}: {name}.{corner} = {value!r} is not a number")
            target[corner] = float(value)
    if not all(value > 0 for value in found.gbw.values()):
        raise BuildError(f"{path}: a GBW factor is not positive")
    if "iq_spread" in table:
        spread = table["iq_spread"]
        try:
            measured, predicted = float(spread["measured"]), float(spread["predicted"])
            corner = spread["corner"]
        except (TypeError, KeyError, ValueError):
            raise BuildError(f"{path}: [iq_spread] needs corner, measured and predicted") from None
        if corner not in corners or not (measured > 0 and predicted > 0) or not math.isfinite(measured / predicted):
            raise BuildError(f"{path}: [iq_spread] = {spread!r} is not a corner with two positive spreads")
        found.iq_spread = measured / predicted
    if "edge" in table:
        entries = table["edge"]
        if not isinstance(entries, dict) or set(entries) != corners:
            raise BuildError(f"{path}: [edge] must give every corner, {', '.join(sorted(corners))}")
        for corner, value in entries.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
                    or not math.isfinite(value):
                raise BuildError(f"{path}: edge.{corner} = {value!r} is not a positive number")
            found.edge[corner] = float(value)
    return found


def table(points):
    lines = ["| Corner | vdd (V) | ibias (uA) | Supply (uA) | Iq (uA) | GBW x rc / G | PM int1, int2, follower (deg) | "
             "Gain 0.3 V above vss, below vdd (dB) | Slew, needed (V/us) | Ramp, edge, linear range (mV) | "
             "Noise (uV) | Tail headroom (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for figures in points:
        if isinstance(figures, str):
            lines.append(f"| {figures} |")
            continue
        values = output.row(figures)
        lines.append(f"| {figures['corner']} | {figures['vdd']:g} | {values['ibias_ua']:.2f} | "
                     f"{values['supply_ua']:.1f} | "
                     f"{values['iq_ua']:.1f} | {values['gbw_rc_ratio']:.3f} | {values['pm_int1_deg']:.1f}, "
                     f"{values['pm_int2_deg']:.1f}, {values['pm_follower_deg']:.1f} | {values['gain_low_db']:.1f}, "
                     f"{values['gain_high_db']:.1f} | {values['slew_v_per_us']:.2f}, "
                     f"{values['slew_needed_v_per_us']:.2f} | {values['excursion_mv']:.1f}, "
                     f"{values['edge_mv']:.1f}, {values['linear_mv']:.1f} | {values['noise_uv']:.1f} | "
                     f"{values['headroom_mv']:.0f} |")
    return "\n".join(lines)


def hand_sized(path, evaluator):
    """The committed sizes at their ideal bias, as the benches run them today."""
    with open(path, "rb") as handle:
        sizes = tomllib.load(handle)
    return evaluator.figures(sizing.Design(sizes, None), bias=HAND_BIAS_A), sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="size ota and its constant-gm reference")
    parser.add_argument("--seed", type=int, default=study.SEED)
    parser.add_argument("--trials", type=int, default=study.TRIALS)
    parser.add_argument("-j", "--jobs", type=int, default=study.WORKERS, help="worker processes for the corners")
    parser.add_argument("--loop", default="sizes/ctdsm.loop.toml", help="the loop file")
    parser.add_argument("--tables", default=str(lookup.FOLDER), help="folder of the gm/ID tables")
    parser.add_argument("--calibration", help="simulated over predicted figures at each corner")
    parser.add_argument("--wiring", help="the layout's wiring capacitance, from an extracted ota")
    parser.add_argument("--out", default="build/optimise", help="folder for the sizes, reference and record")
    parser.add_argument("--sizes-path", default="sizes/ota.toml", help="the path the record names for the sizes")
    parser.add_argument("--hand", default="sizes/ota.toml", help="hand-sized ota to print beside the study's")
    parser.add_argument("--quiet", action="store_true", help="no progress bar")
    args = parser.parse_args(argv)
    if args.trials < 1:
        parser.error("--trials must be at least 1")
    command = f"{PROGRAM} --seed {args.seed} --trials {args.trials}"
    if args.calibration:
        command += f" --calibration {args.calibration}"
    if args.wiring:
        command += f" --wiring {args.wiring}"
    try:
        # every input is read before the study starts, so that a bad one stops it at once
        loop = limits.read_loop(args.loop)
        coefficients = limits.check_tables(args.tables)
        calibration = read_calibration(args.calibration) if args.calibration else None
        wiring = ota_wiring.read(args.wiring) if args.wiring else None
        started = time.perf_counter()
        best, found = study.run(loop, coefficients, args.seed, args.trials, args.jobs, args.tables, calibration,
                                wiring, progress=not args.quiet)
        elapsed = time.perf_counter() - started
        summary = {"seed": args.seed, "trials": args.trials, "best_trial": study.best_trial(found).number,
                   "feasible": best.feasible, "run_s": round(elapsed, 1),
                   "objective_ua": best.objective, "worst_supply_corner": best.worst_supply[0],
                   "worst_supply_ua": best.worst_supply[1], "iq_sigma": best.spread}
        written = output.write(args.out, best, command, summary, args.sizes_path)
    except (BuildError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    feasible = sum(all(value <= 0 for value in trial.constraints.values()) for trial in found.trials)
    print(f"{command}: {args.trials} trials in {elapsed:.0f} s, {feasible} feasible")
    print(f"best trial {summary['best_trial']}: worst supply current {best.worst_supply[1]:.1f} uA at "
          f"{best.worst_supply[0]}, 2.7 V; quiescent current sigma {best.spread:.1%}; "
          f"objective {best.objective:.1f} uA")
    print("limits, worst over the corners and supplies (at most 0 is met): "
          + ", ".join(f"{kind} {value:+.3f}" for kind, value in best.constraints.items()))
    print(table(best.points))
    gates, capacitors = sizing.gate_area(best.design.sizes)
    print(f"gate area {gates:.0f} um2, Miller capacitors {capacitors:.0f} um2")
    if args.hand and Path(args.hand).is_file():
        evaluator = study.Evaluator(loop, args.jobs, args.tables, calibration, wiring)
        try:
            points, sizes = hand_sized(args.hand, evaluator)
        finally:
            evaluator.close()
        gates, capacitors = sizing.gate_area(sizes)
        print(f"hand-sized {args.hand} at an ideal {HAND_BIAS_A * 1e6:g} uA: gate area {gates:.0f} um2, "
              f"Miller capacitors {capacitors:.0f} um2")
        print(table(points))
    for path in written:
        print(f"wrote {path}")
    return 0 if best.feasible else 2


if __name__ == "__main__":
    sys.exit(main())
