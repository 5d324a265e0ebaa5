import hashlib
import json
import math
import os
import re
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hyaline_loop import spice
from hyaline_loop.blocks import netlist
from hyaline_loop.files import BuildError, read_toml, write_whole

# the iq row and the record both hold the class-ab current at this supply
IQ_SUPPLY = 2.7
COMMAND = "python3 -m hyaline_loop.cli record"


def digest(sizes_path):
    # of the parsed table, so that comments and layout of the sizes file don't count
    table = netlist.read_sizes(sizes_path)
    return hashlib.sha256(json.dumps(table, sort_keys=True).encode()).hexdigest()


def bias(sizes_path):
    entry = netlist.read_sizes(sizes_path).get("bias", {})
    value = entry.get("ibias_ua") if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise BuildError(f"{sizes_path}: bias.ibias_ua = {value!r} is not a positive current")
    return {"ibias_ota": value * 1e-6}


def bias_lines(values):
    return "".join(f".param {name} = {value:.6g}\n" for name, value in values.items())


def iq_deck(bench, cell_netlist, values, corner):
    text = Path(bench).read_text()
    include = re.compile(r"^\.include\s+\$ROOT/build/netlist/design\.spice\s*$", re.M)
    if not include.search(text):
        raise BuildError(f"{bench}: no include of the design parameter file to replace")
    body = include.sub(lambda match: bias_lines(values), text.split("\n", 1)[1])
    body = body.replace("{iq_tolerance}", "0")
    return (f"* iq at {corner['name']}, mismatch-free\n"
            f"{spice.header(corner['process'], corner['temp'], IQ_SUPPLY)}"
            f".include {Path(cell_netlist).resolve()}\n{body}")


def quiescent(bench, cell_netlist, values, corner, folder):
    text = spice.run(iq_deck(bench, cell_netlist, values, corner), Path(folder, corner["name"]))
    found = spice.figures(text)
    if "iq_ua" not in found or not math.isfinite(found["iq_ua"]):
        raise BuildError(f"iq at {corner['name']}: ngspice printed no iq_ua")
    return found["iq_ua"]


def currents(sizes_path, cell_netlist, bench, limits):
    values = bias(sizes_path)
    found = spice.corners(limits)
    with tempfile.TemporaryDirectory() as folder:
        with ThreadPoolExecutor(max_workers=min(len(found), os.cpu_count() or 1)) as pool:
            measured = list(pool.map(lambda corner: quiescent(bench, cell_netlist, values, corner, folder), found))
    return {corner["name"]: current for corner, current in zip(found, measured)}


def schematic_currents(cell, sizes_path, bench, limits):
    with tempfile.TemporaryDirectory() as folder:
        built = netlist.build(cell, f"xschem/{cell}.sch", sizes_path, Path(folder, f"{cell}.spice"))
        return currents(sizes_path, built, bench, limits)


def disagreement(written, measured):
    # largest relative distance of a measured current from the written one, and its corner
    if set(written) != set(measured):
        raise BuildError(f"corners differ: {sorted(written)} against {sorted(measured)}")
    worst = max(written, key=lambda corner: abs(measured[corner] / written[corner] - 1))
    return abs(measured[worst] / written[worst] - 1), worst


def kept_study(output, sizes_digest):
    """The optimiser's predicted sections of an earlier record of the same sizes, which a new record keeps."""
    output = Path(output)
    if not output.is_file():
        return []
    text = output.read_text()
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError:
        return []
    if table.get("sizes_digest") != sizes_digest or "study" not in table:
        return []
    lines = text.splitlines()
    start = lines.index("[study]")
    origin = lines[0].removeprefix("# ").split(";")[0]
    return ["", f"# [study] and [[point]] kept from the earlier record of these sizes, {origin}"] + lines[start:]


def write(cell, sizes_path, bench, limits, output):
    measured = schematic_currents(cell, sizes_path, bench, limits)
    lines = [f"# written by {COMMAND} {cell}; rewrite it only when the sizes are changed on purpose",
             f"cell = \"{cell}\"",
             f"sizes = \"{sizes_path}\"",
             f"sizes_digest = \"{digest(sizes_path)}\"",
             "",
             "# mismatch-free class-ab quiescent current of the schematic at each corner",
             "[iq_ua]",
             f"supply_v = {IQ_SUPPLY}"]
    lines += [f"{corner} = {current:.6g}" for corner, current in measured.items()]
    lines += kept_study(output, digest(sizes_path))
    return write_whole(output, "\n".join(lines) + "\n")


def read(path):
    table = read_toml(path, f"no sizing record; write it with {COMMAND}")
    for key in ("cell", "sizes", "sizes_digest"):
        if not isinstance(table.get(key), str) or not table[key]:
            raise BuildError(f"{path}: no {key}")
    iq = table.get("iq_ua")
    if not isinstance(iq, dict) or iq.get("supply_v") != IQ_SUPPLY:
        raise BuildError(f"{path}: no quiescent currents at {IQ_SUPPLY} V")
    currents_found = {name: value for name, value in iq.items() if name != "supply_v"}
    for name, value in currents_found.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or not math.isfinite(value):
            raise BuildError(f"{path}: iq_ua.{name} = {value!r} is not a positive current")
    table["iq_ua"] = currents_found
    return table


def quiescent_currents(path, limits):
    # the record's current at every corner of the specification, and no other
    found = read(path)["iq_ua"]
    names = [corner["name"] for corner in spice.corners(limits)]
    missing = [name for name in names if name not in found]
    if missing:
        raise BuildError(f"{path}: no quiescent current at {', '.join(missing)}")
    extra = sorted(set(found) - set(names))
    if extra:
        raise BuildError(f"{path}: {', '.join(extra)} is no corner of {limits}")
    return {name: found[name] for name in names}


def stale(path, sizes_path):
    # the reason the record no longer belongs to the sizes, or None
    found = read(path)
    if found["sizes_digest"] != digest(sizes_path):
        return f"{path} was written for other sizes than {sizes_path}; rewrite it with {COMMAND} {found['cell']}"
    return None
