"""hyaline-loop size: the optimiser's study written into the committed sizes.

It writes the ota's sizes file, the constant-gm reference of the bias cell and the ota's sizing record. The
record's quiescent currents come from mismatch-free runs of the schematic at the new sizes, since the iq rows
hold the design against them; the study's predicted figures go beside them. Every input is read and every
file made before any is written, so that a failed run leaves the committed files as they were."""
import tempfile
import time
from pathlib import Path

from hyaline_loop.blocks import record
from hyaline_loop.files import BuildError, write_whole

PROGRAM = "hyaline-loop size"
IQ_BENCH = "benches/iq.sp"
LIMITS = "signoff/ctdsm.limits.toml"


def add_arguments(parser):
    # the study's defaults are filled in by `size`, so that building the parser does not import optuna
    parser.add_argument("--seed", type=int, help="the sampler's seed (default the study's, 20261223)")
    parser.add_argument("--trials", type=int, help="trials of the study (default the study's, 12000)")
    parser.add_argument("-j", "--jobs", type=int, help="worker processes for the corners (default 4)")
    parser.add_argument("--loop", default="sizes/ctdsm.loop.toml", help="the loop file")
    parser.add_argument("--tables", default="build/gmid", help="folder of the gm/ID tables")
    parser.add_argument("--calibration", help="simulated over predicted figures at each corner")
    parser.add_argument("--wiring", help="the layout's wiring capacitance, from an extracted ota")
    parser.add_argument("--folder", default="sizes", help="where the sizes, reference and record go")
    parser.add_argument("--quiet", action="store_true", help="no progress bar")


def command_line(options):
    line = f"{PROGRAM} --seed {options.seed} --trials {options.trials}"
    if options.calibration:
        line += f" --calibration {options.calibration}"
    if options.wiring:
        line += f" --wiring {options.wiring}"
    return line


def size(options):
    """Runs the study and writes the three files. Returns their paths, or raises BuildError and writes none."""
    from hyaline_loop.gmid import wiring as ota_wiring
    from hyaline_loop.optimise import command, limits, output, study
    defaults = {"seed": study.SEED, "trials": study.TRIALS, "jobs": study.WORKERS}
    for name, value in defaults.items():
        if getattr(options, name) is None:
            setattr(options, name, value)
    if options.trials < 1:
        raise BuildError("--trials must be at least 1")
    for path in (IQ_BENCH, LIMITS, "xschem/ota.sch"):
        if not Path(path).is_file():
            raise BuildError(f"{path}: not found; run {PROGRAM} from the project's folder")
    loop = limits.read_loop(options.loop)
    coefficients = limits.check_tables(options.tables)
    calibration = command.read_calibration(options.calibration) if options.calibration else None
    wiring = ota_wiring.read(options.wiring) if options.wiring else None
    started = time.perf_counter()
    best, found = study.run(loop, coefficients, options.seed, options.trials, options.jobs, options.tables,
                            calibration, wiring, progress=not options.quiet)
    if not best.feasible:
        violated = ", ".join(f"{kind} {value:+.3f}" for kind, value in best.constraints.items() if value > 0)
        raise BuildError(f"no trial of {options.trials} met every limit (least violation: {violated}); "
                         f"the committed sizes are left as they were")
    summary = {"seed": options.seed, "trials": options.trials, "best_trial": study.best_trial(found).number,
               "feasible": best.feasible, "run_s": round(time.perf_counter() - started, 1),
               "objective_ua": best.objective, "worst_supply_corner": best.worst_supply[0],
               "worst_supply_ua": best.worst_supply[1], "iq_sigma": best.spread}
    sizes_path = str(Path(options.folder) / output.SIZES)
    line = command_line(options)
    texts = output.texts(best, line, summary, sizes_path)
    with tempfile.TemporaryDirectory() as folder:
        trial_sizes = Path(folder) / output.SIZES
        trial_sizes.write_text(texts[output.SIZES])
        schematic = record.schematic_currents("ota", trial_sizes, IQ_BENCH, LIMITS)
    texts = output.texts(best, line, summary, sizes_path, schematic)
    written = [write_whole(Path(options.folder) / name, text) for name, text in texts.items()]
    return best, summary, written


def run(options):
    from hyaline_loop.optimise import command
    best, summary, written = size(options)
    print(f"{command_line(options)}: best trial {summary['best_trial']} of {options.trials} in {summary['run_s']:.0f} s")
    print(f"worst supply current {best.worst_supply[1]:.1f} uA at {best.worst_supply[0]}, 2.7 V; "
          f"quiescent current sigma {best.spread:.1%}")
    print(command.table(best.points))
    for path in written:
        print(f"wrote {path}")
