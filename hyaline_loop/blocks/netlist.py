import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from hyaline_loop.files import BuildError, read_toml, write_whole

PORTS = {"ota": ["inp", "inm", "out", "ibias", "vdd", "vddo", "vss"],
         "comparator": ["inp", "inm", "clk", "dout", "doutb", "vdd", "vss"],
         "bias": ["ib1", "ib2", "ib3", "ifs", "vmid", "vdd", "vss"]}
MOS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
MIM = "sky130_fd_pr__cap_mim_m3_1"
RES = "sky130_fd_pr__res_xhigh_po"
# a resistor's third node is its body
PASSIVES = {MIM: ("MiM capacitor", 2), RES: ("res_xhigh_po", 3)}
# the devices of the constant-gm reference that the optimiser sizes, and the file it writes them to
REFERENCE = {"bias": ("sizes/bias.reference.toml", ("m1", "m2", "r"))}
LOOP = "sizes/ctdsm.loop.toml"
MIN_W = 0.42
MIN_L = 0.5
# diffusion length beside a gate, as the kit's xschem symbols take it
DIFFUSION = 0.29


def read_sizes(path):
    table = read_toml(path, "no such sizes file")
    for device, entry in table.items():
        if device == "bias":
            continue
        if not isinstance(entry, dict):
            raise BuildError(f"{path}: {device} is not a table")
        for key, value in entry.items():
            if key == "like" and value == "r1":
                continue
            if key not in ("w", "l", "nf") or isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise BuildError(f"{path}: {device}.{key} = {value!r} is not a positive size")
        if "nf" in entry and entry["nf"] != int(entry["nf"]):
            raise BuildError(f"{path}: {device}.nf = {entry['nf']} is not a whole number")
    return table


def xschem_netlist(schematic, folder):
    schematic = Path(schematic)
    if not schematic.is_file():
        raise BuildError(f"{schematic}: no such schematic")
    if shutil.which("xschem") is None:
        raise BuildError("xschem is not on PATH")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/xschem/xschemrc")
    if not rc.is_file():
        raise BuildError(f"{rc}: the kit's xschemrc is missing")
    # xschem exits without a netlist when HOME has no .xschem
    Path(os.path.expanduser("~"), ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc),
               "--tcl", "set top_subckt 1; set undo_type memory", "-o", str(folder), str(schematic.resolve())]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    result = Path(folder, schematic.stem + ".spice")
    if done.returncode != 0 or not result.is_file():
        raise BuildError(f"xschem gave no netlist for {schematic}: {done.stderr.strip()[-300:]}")
    return result.read_text()


def cards(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def size(sizes, device, key, instance):
    entry = sizes.get(device)
    if entry is None or key not in entry:
        raise BuildError(f"{instance}: the sizes file has no {device}.{key}")
    return entry[key]


def numeric(card, sizes, used):
    words = card.split()
    instance = words[0]
    device = instance[1:].lower()
    model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
    if model is None:
        raise BuildError(f"{instance}: no kit model on the card")
    nodes = words[1:words.index(model)]
    fields = dict(word.split("=", 1) for word in words[words.index(model) + 1:] if "=" in word)
    for key in ("mult", "m", "MF"):
        if fields.get(key, "1") != "1":
            raise BuildError(f"{instance}: {key}={fields[key]}; repeat the instance instead")
    used.add(device)
    if model in MOS:
        if len(nodes) != 4:
            raise BuildError(f"{instance}: a MOSFET needs four nodes, not {len(nodes)}")
        w = size(sizes, device, "w", instance)
        l = size(sizes, device, "l", instance)
        nf = int(size(sizes, device, "nf", instance))
        if w / nf < MIN_W or l < MIN_L:
            raise BuildError(f"{instance}: w/nf = {w / nf:g} or l = {l:g} is below the device's minimum")
        finger = w / nf
        drains, sources = (nf + 1) // 2, (nf + 2) // 2
        geometry = (f"ad={drains * finger * DIFFUSION:.6g} as={sources * finger * DIFFUSION:.6g} "
                    f"pd={2 * drains * (finger + DIFFUSION):.6g} ps={2 * sources * (finger + DIFFUSION):.6g}")
        return f"{instance} {' '.join(nodes)} {model} L={l:g} W={w:g} nf={nf} {geometry}"
    if model in PASSIVES:
        kind, count = PASSIVES[model]
        if len(nodes) != count:
            raise BuildError(f"{instance}: a {kind} needs {count} nodes, not {len(nodes)}")
        w = size(sizes, device, "w", instance)
        l = size(sizes, device, "l", instance)
        return f"{instance} {' '.join(nodes)} {model} W={w:g} L={l:g}"
    raise BuildError(f"{instance}: {model} is not a device of this design")


def reference_sizes(path, names):
    table = read_toml(path, "no reference sizes file")
    found = {}
    for name in names:
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise BuildError(f"{path}: no [{name}]")
        found[name] = {key: entry[key] for key in ("w", "l", "nf") if key in entry}
    # m2 is ratio times m1 in fingers of m1's width, so that the two can be drawn in common centroid
    ratio = table["m2"].get("ratio")
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise BuildError(f"{path}: m2.ratio = {ratio!r} is not a whole number of m1's")
    found["m2"] = {"w": found["m1"]["w"] * ratio, "l": found["m1"]["l"], "nf": found["m1"]["nf"] * ratio}
    return found


def r1_geometry(loop_path):
    # imported here so that the netlist commands of the other cells start without numpy
    from hyaline_loop.blocks import design
    from hyaline_loop.loop import loopfile
    r1 = loopfile.read(loop_path)["values"]["r1"]
    return {"w": design.R1_WIDTH_UM, "l": design.xhigh_length(r1, design.R1_WIDTH_UM)}


def resolved(sizes, cell, loop_path, reference_path=None):
    if cell in REFERENCE:
        path, names = REFERENCE[cell]
        path = reference_path or path
        clash = sorted(set(names) & set(sizes))
        if clash:
            raise BuildError(f"{', '.join(clash)} belong in {path}, which the optimiser writes")
        sizes = {**sizes, **reference_sizes(path, names)}
    if any(entry.get("like") == "r1" for entry in sizes.values() if isinstance(entry, dict)):
        geometry = r1_geometry(loop_path)
        sizes = {name: geometry if isinstance(entry, dict) and entry.get("like") == "r1" else entry
                 for name, entry in sizes.items()}
    return sizes


def build(cell, schematic, sizes_path, output, loop_path=LOOP, reference_path=None):
    sizes = resolved(read_sizes(sizes_path), cell, loop_path, reference_path)
    with tempfile.TemporaryDirectory() as folder:
        text = xschem_netlist(schematic, folder)
    header = re.search(r"^\*\*\.subckt (\S+) (.*)$", text, re.M)
    if header is None or header[1] != cell:
        raise BuildError(f"{schematic}: xschem wrote no subcircuit {cell}")
    ports = header[2].split()
    if ports != PORTS[cell]:
        raise BuildError(f"{schematic}: ports {' '.join(ports)}, where {' '.join(PORTS[cell])} is meant")
    used = set()
    body = [numeric(card, sizes, used) for card in cards(text) if card[:1].upper() == "X"]
    unused = sorted(set(sizes) - used - {"bias"})
    if unused:
        raise BuildError(f"{sizes_path}: no instance uses {', '.join(unused)}")
    lines = [f"* {cell}, written by hyaline_loop.blocks from {schematic} and {sizes_path}",
             f".subckt {cell} {' '.join(ports)}", *body, ".ends", ""]
    return write_whole(output, "\n".join(lines))
