import argparse
import sys

from hyaline_loop import record, spice
from hyaline_loop.blocks import design, netlist

LIMITS = "signoff/ctdsm.limits.toml"


def build_netlist(options):
    written = netlist.build(options.cell, f"xschem/{options.cell}.sch", options.sizes,
                            f"build/netlist/{options.cell}.spice")
    print(f"wrote {written}")


def build_design(options):
    written = design.build(options.sizes, options.record, options.loop, LIMITS, "build/netlist/design.spice")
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
    try:
        found = command.design()
    except ValueError as error:
        raise netlist.BuildError(str(error)) from None
    written = loopfile.write(options.output, found)
    print(command.table(found))
    print(f"wrote {written}")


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
    command.add_argument("--sizes", default="sizes/ota.toml")
    command.set_defaults(run=build_netlist)
    command = commands.add_parser("design", help="the design parameter file, from the sizes, the sizing record "
                                  "and the loop file")
    command.add_argument("--sizes", default="sizes/ota.toml")
    command.add_argument("--record", default="sizes/ota.record.toml")
    command.add_argument("--loop", default="sizes/ctdsm.loop.toml")
    command.set_defaults(run=build_design)
    command = commands.add_parser("record", help="the sizing record of a cell, from mismatch-free runs of its "
                                  "schematic; run only when the sizes are changed on purpose")
    command.add_argument("cell", choices=sorted(netlist.PORTS))
    command.set_defaults(run=write_record)
    command = commands.add_parser("loop", help="the loop of ctdsm over the rc span, its limits and the loop file")
    command.add_argument("--output", default="sizes/ctdsm.loop.toml")
    command.add_argument("--table", metavar="FILE", help="print the table of an existing loop file and simulate nothing")
    command.set_defaults(run=design_loop)
    command = commands.add_parser("layout", help="the layout of a cell, from its numeric netlist")
    command.add_argument("cell", choices=sorted(netlist.PORTS))
    command.set_defaults(run=build_layout)
    options = parser.parse_args(arguments)
    try:
        options.run(options)
    except (netlist.BuildError, spice.SimulationError) as error:
        print(f"hyaline-loop: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
