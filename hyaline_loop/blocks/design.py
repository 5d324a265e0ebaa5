import os
import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hyaline_loop import spice
from hyaline_loop.blocks.netlist import BuildError, read_sizes

# the iq row and the parameter file both hold the class-ab current at this supply
IQ_SUPPLY = 2.7
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$")


def bias(sizes_path):
    entry = read_sizes(sizes_path).get("bias", {})
    value = entry.get("ibias_ua") if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise BuildError(f"{sizes_path}: bias.ibias_ua = {value!r} is not a positive current")
    return {"ibias_ota": value * 1e-6}


def bias_lines(values):
    return "".join(f".param {name} = {value:.6g}\n" for name, value in values.items())


def iq_deck(bench, netlist, values, corner):
    text = Path(bench).read_text()
    include = re.compile(r"^\.include\s+\$ROOT/build/netlist/design\.spice\s*$", re.M)
    if not include.search(text):
        raise BuildError(f"{bench}: no include of the design parameter file to replace")
    body = include.sub(lambda match: bias_lines(values), text.split("\n", 1)[1])
    body = body.replace("{iq_tolerance}", "0")
    return (f"* iq at {corner['name']}, mismatch-free\n"
            f"{spice.header(corner['process'], corner['temp'], IQ_SUPPLY)}"
            f".include {Path(netlist).resolve()}\n{body}")


def quiescent(bench, netlist, values, corner, folder):
    text = spice.run(iq_deck(bench, netlist, values, corner), Path(folder, corner["name"]))
    found = spice.figures(text)
    if "iq_ua" not in found:
        raise BuildError(f"iq at {corner['name']}: ngspice printed no iq_ua")
    return found["iq_ua"]


def currents(sizes_path, netlist, bench, limits):
    values = bias(sizes_path)
    found = spice.corners(limits)
    with tempfile.TemporaryDirectory() as folder:
        with ThreadPoolExecutor(max_workers=min(len(found), os.cpu_count() or 1)) as pool:
            measured = list(pool.map(lambda corner: quiescent(bench, netlist, values, corner, folder), found))
    return values, {corner["name"]: current for corner, current in zip(found, measured)}


def disagreement(written, measured):
    # largest relative distance of a measured current from the file's value, and its corner
    if set(written) != set(measured):
        raise BuildError(f"corners differ: {sorted(written)} against {sorted(measured)}")
    worst = max(written, key=lambda corner: abs(measured[corner] / written[corner] - 1))
    return abs(measured[worst] / written[worst] - 1), worst


def build(sizes_path, netlist, bench, limits, output):
    values, measured = currents(sizes_path, netlist, bench, limits)
    lines = [f"* design parameters of ctdsm, written by hyaline_loop.blocks from {sizes_path}, {netlist} and {bench}",
             bias_lines(values).rstrip(),
             f"* mismatch-free class-ab quiescent current of ota at {IQ_SUPPLY} V, uA"]
    lines += [f".param iq_{corner}_ua = {current:.6g}" for corner, current in measured.items()]
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_suffix(".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(output)
    return output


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
