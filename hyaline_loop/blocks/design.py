import re
from pathlib import Path

from hyaline_loop import record
from hyaline_loop.blocks.netlist import BuildError, write_whole

PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$")


def build(sizes_path, record_path, limits, output):
    # the nominal currents are copied from the sizing record and never simulated here, so that
    # a sizing fault in the netlist under test can't move the nominal that judges it
    values = record.bias(sizes_path)
    currents = record.quiescent_currents(record_path, limits)
    lines = [f"* design parameters of ctdsm, written by hyaline_loop.blocks from {sizes_path} and {record_path}",
             record.bias_lines(values).rstrip(),
             f"* mismatch-free class-ab quiescent current of ota at {record.IQ_SUPPLY} V, uA, from the sizing record"]
    lines += [f".param iq_{corner}_ua = {current:.6g}" for corner, current in currents.items()]
    return write_whole(output, "\n".join(lines) + "\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path}: no design parameter file; run make netlist")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = PARAMETER.match(line)
        if match is None:
            raise BuildError(f"{path}:{number}: can't read '{line.strip()}'")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise BuildError(f"{path}:{number}: {match[2]} is not a number") from None
    return values
