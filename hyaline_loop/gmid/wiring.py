"""The wiring capacitance of the ota's layout, for the hand equations.

The hand equations know the devices' capacitances from the tables, but not the wiring that the layout adds,
and on small devices with small Miller capacitors the wiring moves the poles of the output gates and of the
summing mirror by as much as the devices do. This reads the wiring capacitors (the C lines) of an extracted
ota and keeps, for each signal node, its capacitance to nodes that carry no signal, and the couplings between
signal nodes. A coupling from a node of the five-node model (fp2, fn2, gp, gn, out) to another signal node
outside it counts as capacitance to ground at both ends.

    python3 -m hyaline_loop.gmid.wiring build/extracted/ota.spice sizes/ota.wiring.toml
"""
import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from hyaline_loop.files import BuildError, read_toml, write_whole

PROGRAM = "python3 -m hyaline_loop.gmid.wiring"
# nodes that carry the differential signal; every other net is a supply or a bias line, or a tail, which is
# a virtual ground for it
SIGNAL = ("fp1", "fp2", "fn1", "fn2", "gp", "gn", "out", "x1", "x2", "inp", "inm")
MODEL = ("fp2", "fn2", "gp", "gn", "out")
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")


@dataclass(frozen=True)
class Wiring:
    """Capacitance in F of each signal node to ground, and of each coupled pair of the model's nodes."""
    ground: dict = field(default_factory=dict)
    coupling: dict = field(default_factory=dict)
    source: str = ""

    def at(self, node):
        return self.ground.get(node, 0.0)

    def between(self, first, second):
        return self.coupling.get(tuple(sorted((first, second))), 0.0)


def read_extracted(path):
    """The wiring of an extracted ota: every C line of the netlist, in F."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path}: no extracted netlist; run make extract")
    ground, coupling = {node: 0.0 for node in SIGNAL}, {}
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("C"):
            continue
        match = CAPACITOR.match(line.strip())
        if match is None:
            raise BuildError(f"{path}:{number}: can't read the capacitor '{line.strip()}'")
        first, second, value = match[1], match[2], float(match[3])
        if not (math.isfinite(value) and value >= 0):
            raise BuildError(f"{path}:{number}: {match[3]} is not a capacitance")
        count += 1
        signals = [node for node in (first, second) if node in SIGNAL]
        if len(signals) == 2 and all(node in MODEL for node in signals):
            key = tuple(sorted(signals))
            coupling[key] = coupling.get(key, 0.0) + value
        else:
            for node in signals:
                ground[node] += value
    if count == 0:
        raise BuildError(f"{path}: no wiring capacitors; not an extracted netlist")
    if not ground["out"] > 0 or not ground["gp"] > 0:
        raise BuildError(f"{path}: no wiring on out or gp; not the extracted ota")
    return Wiring(ground, coupling, str(path))


def text(found, command):
    lines = [f"# written by {command}; wiring capacitance of the extracted ota in fF, for the hand equations",
             f'source = "{found.source}"', "", "# to ground, with couplings to signal nodes outside the model",
             "[ground_ff]"]
    lines += [f"{node} = {found.ground[node] * 1e15:.4g}" for node in SIGNAL]
    lines += ["", "# between the model's nodes", "[coupling_ff]"]
    lines += [f'"{first} {second}" = {value * 1e15:.4g}' for (first, second), value in sorted(found.coupling.items())]
    return "\n".join(lines) + "\n"


def read(path):
    table = read_toml(path, f"no wiring file; write it with {PROGRAM}")
    ground, coupling = table.get("ground_ff"), table.get("coupling_ff")
    if not isinstance(ground, dict) or set(ground) != set(SIGNAL) or not isinstance(coupling, dict):
        raise BuildError(f"{path}: [ground_ff] must give {', '.join(SIGNAL)}, and [coupling_ff] must be there")
    found = {}
    for name, value in list(ground.items()) + list(coupling.items()):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise BuildError(f"{path}: {name} = {value!r} is not a capacitance")
        found[name] = float(value) * 1e-15
    pairs = {}
    for name in coupling:
        nodes = name.split()
        if len(nodes) != 2 or not all(node in MODEL for node in nodes):
            raise BuildError(f"{path}: coupling '{name}' is not two of {', '.join(MODEL)}")
        pairs[tuple(sorted(nodes))] = found[name]
    return Wiring({node: found[node] for node in SIGNAL}, pairs, str(table.get("source", path)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="wiring capacitance of an extracted ota")
    parser.add_argument("extracted", help="the extracted ota netlist")
    parser.add_argument("output", help="the wiring file to write")
    args = parser.parse_args(argv)
    try:
        found = read_extracted(args.extracted)
        written = write_whole(args.output, text(found, f"{PROGRAM} {args.extracted} {args.output}"))
        read(written)
    except (BuildError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
