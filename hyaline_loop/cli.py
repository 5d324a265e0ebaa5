import argparse
import sys

from hyaline_loop import spice
from hyaline_loop.blocks import design, netlist, record
from hyaline_loop.files import BuildError, write_whole
from hyaline_loop.optimise import size

LIMITS = "signoff/ctdsm.limits.toml"


def build_netlist(options):
    sizes = options.sizes or f"sizes/{options.cell}.toml"
    written = netlist.build(options.cell, f"xschem/{options.cell}.sch", sizes, f"build/netlist/{options.cell}.spice")
    print(f"wrote {written}")


def build_design(options):
    written = design.build(options.sizes, options.record, options.loop, LIMITS, "build/netlist/design.spice",
                           options.comparator)
    print(f"wrote {written}")
    for name, value in design.read(written).items():
        print(f"  {name:<18} {value:.9g}")


def write_record(options):
    written = record.write(options.cell, f"sizes/{options.cell}.toml", "benches/iq.sp", LIMITS,
                           f"sizes/{options.cell}.record.toml")
    print(f"wrote {written}")
    for name, value in record.read(written)["iq_ua"].items():
        print(f"  iq_{name:<15} {value:.6g} uA")


def design_loop(options):
    # imported here so that the netlist commands start without scipy
    from hyaline_loop.loop import command, loopfile
    if options.table:
        print(command.table(loopfile.read(options.table)))
        return
    if options.reset:
        lines, failures = command.reset_lines(command.reset_check(loopfile.read(options.reset)))
        print("\n".join(lines))
        if failures:
            raise BuildError("the loop is unstable at the reset code:\n  " + "\n  ".join(failures))
        return
    try:
        found = command.design()
    except ValueError as error:
        raise BuildError(str(error)) from None
    written = loopfile.write(options.output, found)
    print(command.table(found))
    print(f"wrote {written}")


def study_jitter(options):
    from hyaline_loop.loop import command, jitter, jitter_report, loopfile
    design = loopfile.read(options.loop)
    try:
        # read before the run, so that a bad list or report fails at once
        keys = jitter.listed(options.pending) if options.pending else None
        figures = jitter_report.read(options.against) if options.against else None
        previous = jitter_report.read(options.previous) if options.previous else None
        previous_name = jitter_report.title(options.previous) if options.previous else None
        found = jitter.study(design, options.short,
                             report=lambda done, total: command.progress("jitter study", done, total))
    except ValueError as error:
        raise BuildError(str(error)) from None
    print(jitter.table(design, found))
    failures = []
    if figures is not None:
        failures += [f"{line}; rerun make jitter" for line in jitter_report.stale(found, figures)]
    if keys is not None:
        failures += [f"{miss.loop}, {miss.shape}, {miss.kind} jitter, sigma {jitter.label(miss.sigma)} T misses and "
                     f"{jitter.pending_key(miss)} is not in {options.pending}"
                     for miss in jitter.unlisted(found, keys)]
    if failures:
        raise BuildError("jitter study failed:\n  " + "\n  ".join(failures))
    if options.report:
        text = jitter_report.write(design, found, previous, previous_name)
        print(f"wrote {write_whole(options.report, text)}")


def study_delay(options):
    from hyaline_loop.blocks.design import comparator_model
    from hyaline_loop.loop import delay, delay_report, jitter, loopfile
    design = loopfile.read(options.loop)
    setup = delay.SETUP if options.setup is None else options.setup
    try:
        keys = jitter.listed(options.pending) if options.pending else None
        figures = delay_report.read(options.against) if options.against else None
        # the ctdsm comparator's own model, fitted to its delay bench at tt
        given = [comparator_model(options.comparator)]
        if options.table:
            given.append(delay.fit(*delay.read_table(options.table)))
            print(f"fitted to {options.table}: d0 {given[-1].d0:.4g} s, d1 {given[-1].d1:.4g} s V^x1, "
                  f"x1 {given[-1].x1:.4g}")
        if options.d1 is not None:
            given.append(delay.Model(delay.LETTER_D0 if options.d0 is None else options.d0, options.d1,
                                     delay.LETTER_X1 if options.x1 is None else options.x1))
        cases = delay.cases()
        found = [delay.retiming(design, model, setup) for model in delay_report.models(given)]
    except ValueError as error:
        raise BuildError(str(error)) from None
    print(delay_report.table(cases, found))
    failures = []
    if figures is not None:
        failures += [f"{line}; rerun make delay" for line in delay_report.stale(cases, figures)]
    if keys is not None and delay.rises(cases.snr) and delay.PENDING_TREND not in keys:
        failures.append(f"the SNR does not fall from each case to the next and {delay.PENDING_TREND} is not in "
                        f"{options.pending}")
    if failures:
        raise BuildError("delay study failed:\n  " + "\n  ".join(failures))
    if options.report:
        print(f"wrote {write_whole(options.report, delay_report.write(design, cases, found, setup))}")


def gmid(options):
    from hyaline_loop.gmid import command as gmid_command
    from hyaline_loop.gmid import lookup
    from hyaline_loop.loop import command
    try:
        if options.tables:
            for written in gmid_command.build(options.kit, lambda done, total: command.progress("gm/id sweeps", done,
                                                                                               total)):
                print(f"wrote {written}")
            return
        if options.compare:
            print("\n".join(gmid_command.compare()))
            return
        if not options.device:
            raise BuildError("name a device, nfet or pfet, or build the tables with --tables")
        table = lookup.corner(options.device, options.corner)
        print(f"{options.device}, {options.corner}, L {options.length:g} um, VDS {options.vds:g} V, "
              f"VSB {options.vsb:g} V")
        print("\n".join(gmid_command.rows(table, options.length, options.vds, options.vsb)))
        for written in gmid_command.plot(table, options.device, options.corner, options.length, options.vds,
                                         options.vsb):
            print(f"wrote {written}")
    except ValueError as error:
        raise BuildError(str(error)) from None


def size_ota(options):
    try:
        size.run(options)
    except (ValueError, OSError) as error:
        raise BuildError(str(error)) from None


def build_layout(options):
    # imported here so that the netlist commands run without the klayout module
    from hyaline_loop.layout import cells
    written = cells.build(options.cell, f"build/netlist/{options.cell}.spice", f"build/gds/{options.cell}.gds")
    print(f"wrote {written}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="hyaline-loop", description="Builds the netlists, design parameters "
                                     "and layouts of the ctdsm modulator.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("netlist", help="numeric netlist of a cell from its schematic and sizes")
    command.add_argument("cell", choices=sorted(netlist.PORTS))
    command.add_argument("--sizes", help="the sizes file (default sizes/CELL.toml)")
    command.set_defaults(run=build_netlist)
    command = commands.add_parser("design", help="the design parameter file, from the sizes, the sizing record "
                                  "and the loop file")
    command.add_argument("--sizes", default="sizes/ota.toml")
    command.add_argument("--record", default="sizes/ota.record.toml")
    command.add_argument("--loop", default="sizes/ctdsm.loop.toml")
    command.add_argument("--comparator", default="sizes/comparator.record.toml")
    command.set_defaults(run=build_design)
    command = commands.add_parser("record", help="the sizing record of a cell, from mismatch-free runs of its "
                                  "schematic; run only when the sizes are changed on purpose")
    command.add_argument("cell", choices=sorted(netlist.PORTS))
    command.set_defaults(run=write_record)
    command = commands.add_parser("loop", help="the loop of ctdsm over the rc span, its limits and the loop file")
    command.add_argument("--output", default="sizes/ctdsm.loop.toml")
    command.add_argument("--table", metavar="FILE", help="print the table of an existing loop file and simulate nothing")
    command.add_argument("--reset", metavar="FILE", help="run a loop file's loop at the reset code over the "
                         "untrimmed span and fail where it is unstable")
    command.set_defaults(run=design_loop)
    command = commands.add_parser("jitter", help="the jitter study: the DT error-mapping model against the "
                                  "edge-timed simulator on four loops, four pulse shapes and two kinds of jitter")
    command.add_argument("--loop", default="sizes/ctdsm.loop.toml")
    command.add_argument("--short", action="store_true", help="three jitter levels for each shape and kind on ctdsm, "
                         "the largest on each other loop")
    command.add_argument("--report", metavar="FILE", help="write the study's report")
    command.add_argument("--against", metavar="FILE", help="fail where the figures differ from this report's")
    command.add_argument("--pending", metavar="FILE", help="fail on a miss that this pending list does not hold")
    command.add_argument("--previous", metavar="FILE", help="a report of an earlier loop, whose ctdsm figures the "
                         "report gives beside its own")
    command.set_defaults(run=study_jitter)
    command = commands.add_parser("delay", help="the comparator delay study: the three cases of the Cherry, "
                                  "Snelgrove and Schvan letter and the input below which the ctdsm comparator misses "
                                  "its retiming edge")
    command.add_argument("--loop", default="sizes/ctdsm.loop.toml")
    command.add_argument("--table", metavar="CSV", help="fit d0, d1 and x1 to a table of delay against input "
                         "(header input_v,delay_s) and show the ctdsm retiming for them")
    command.add_argument("--d0", type=float, help="d0 in s of a comparator to show with --d1 (the letter's 200 ps)")
    command.add_argument("--d1", type=float, help="d1 in s V^x1 of a comparator to show")
    command.add_argument("--x1", type=float, help="x1 of a comparator to show with --d1 (the letter's 2)")
    command.add_argument("--setup", type=float, help="setup time in s of the retiming latch (1 ns)")
    command.add_argument("--comparator", default="sizes/comparator.record.toml",
                         help="the ctdsm comparator's fitted delay model, shown first after the letter's")
    command.add_argument("--report", metavar="FILE", help="write the study's report")
    command.add_argument("--against", metavar="FILE", help="fail where the figures differ from this report's")
    command.add_argument("--pending", metavar="FILE", help="fail on a missed trend that this pending list does not hold")
    command.set_defaults(run=study_delay)
    command = commands.add_parser("gmid", help="the gm/id tables of both thick-oxide devices: build them, or print "
                                  "one at a length and corner and plot it into build/plots/")
    command.add_argument("device", nargs="?", choices=("nfet", "pfet"))
    command.add_argument("--tables", action="store_true", help="build every table and the mismatch coefficients "
                         "into build/gmid/ from ngspice sweeps")
    command.add_argument("--compare", action="store_true", help="the tables against direct ngspice operating "
                         "points off the grid, as a table")
    command.add_argument("--kit", default="sky130A", help="the process kit under $PDK_ROOT")
    command.add_argument("--corner", default="tt", help="a corner of the specification (tt, tt_cold, ss_hot, ...)")
    command.add_argument("--length", type=float, default=1.0, help="gate length in um")
    command.add_argument("--vds", type=float, default=1.35, help="drain-source voltage magnitude in V")
    command.add_argument("--vsb", type=float, default=0.0, help="source-bulk voltage magnitude in V")
    command.set_defaults(run=gmid)
    command = commands.add_parser("size", help="the optimiser's study of ota and its constant-gm reference, "
                                  "written into the sizes file, the reference and the sizing record")
    size.add_arguments(command)
    command.set_defaults(run=size_ota)
    command = commands.add_parser("layout", help="the layout of a cell, from its numeric netlist")
    command.add_argument("cell", choices=sorted(netlist.PORTS))
    command.set_defaults(run=build_layout)
    options = parser.parse_args(arguments)
    try:
        options.run(options)
    except (BuildError, spice.SimulationError) as error:
        print(f"hyaline-loop: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
