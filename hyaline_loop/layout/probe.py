import sys
from pathlib import Path

import klayout.db as db

from . import tech
from .primitives import device, guard_ring, label, matched_pair, mim, via_stack, wire

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
GAP = 3.0
CHANNEL = 2.0
STUB = 1.0
NESTED_CLEARANCE = 1.6


def build(outdir):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("probe")

    parts = [
        ("n1", device(layout, "probe_nfet", "nfet", 4, 1, 2), "vss"),
        ("np", matched_pair(layout, "probe_nfet_pair", "nfet", 2, 1, 2), "vss"),
        ("p1", device(layout, "probe_pfet", "pfet", 8, 1, 4), None),
        ("pp", matched_pair(layout, "probe_pfet_pair", "pfet", 4, 1, 4), "pp_b"),
    ]
    capacitor = mim(layout, "probe_mim", 6, 6, 2, columns=2)

    # one row of parts, the pfet pair in its own n ring, all inside one p ring
    well_ring = NESTED_CLEARANCE + tech.TAP_WIDTH + tech.NWELL_ENCLOSURE
    x = 0.0
    origins = []
    footprint = db.DBox()
    for prefix, block, _ in parts + [("c", capacitor, None)]:
        margin = well_ring if prefix == "pp" else 0.0
        x += margin
        origins.append((x, 0.0))
        top.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(x, 0.0)))
        footprint += block.bbox.moved(x, 0.0).enlarged(margin, margin)
        x += block.bbox.width() + margin + GAP
    inner = footprint.enlarged(CHANNEL / 2, CHANNEL)
    ring = guard_ring(layout, "probe_ring", inner, "p")
    top.insert(db.DCellInstArray(ring.cell.cell_index(), db.DTrans()))
    placed = {prefix: (block, origin) for (prefix, block, _), origin in zip(parts, origins)}
    block, (ox, oy) = placed["pp"]
    well_inner = block.bbox.moved(ox, oy).enlarged(NESTED_CLEARANCE, NESTED_CLEARANCE)
    well = guard_ring(layout, "probe_well_ring", well_inner, "n")
    top.insert(db.DCellInstArray(well.cell.cell_index(), db.DTrans()))

    ports = []
    lines = []
    width = tech.STRIP_WIDTH
    for (prefix, block, body), (ox, oy) in zip(parts, origins):
        for name, pins in sorted(block.pins.items()):
            pin = pins[0]
            xc = ox + pin.box.center().x
            if name == "b" and body:
                target = well_inner if prefix == "pp" else inner
                wire(top, "met1", [(xc, oy + pin.box.bottom), (xc, target.bottom)], width)
                continue
            if pin.reach == "bottom":
                edge, end = oy + pin.box.bottom, oy + pin.box.bottom - STUB
            else:
                edge, end = oy + pin.box.top, oy + pin.box.top + STUB
            wire(top, "met1", [(xc, edge), (xc, end)], width)
            net = f"{prefix}_{name}"
            label(top, "met1", db.DBox(xc - width / 2, min(edge, end), xc + width / 2, max(edge, end)), net)
            ports.append(net)
        lines += _instances(prefix, block, body)

    side = well.pins["ring"][0].box
    label(top, "met1", db.DBox(side.left, side.bottom, side.left + 2.0, side.top), "pp_b")
    ports.append("pp_b")

    # capacitor plates down to met2
    ox, oy = origins[-1]
    for name, pin in (("c_bot", capacitor.pins["bottom"][0]), ("c_top", capacitor.pins["top"][0])):
        centre = pin.box.center()
        pads = via_stack(top, ox + centre.x, oy + centre.y, pin.layer, "met2")
        label(top, "met2", pads["met2"], name)
        ports.append(name)
    for index in range(2):
        lines.append(f"XC{index + 1} c_top c_bot {MIM} w=6 l=6")

    corner = ring.pins["ring"][0].box
    label(top, "met1", db.DBox(corner.left, corner.bottom, corner.left + 2.0, corner.top), "vss")
    ports.append("vss")

    layout.write(str(outdir / "probe.gds"))
    netlist = [f"* probe of the layout primitives", f".subckt probe {' '.join(ports)}"]
    netlist += lines + [".ends", ""]
    (outdir / "probe.spice").write_text("\n".join(netlist))
    return ports


def _instances(prefix, block, body):
    size = f"w={block.finger_width:g} l={block.length:g}"
    model = NFET if prefix.startswith("n") else PFET
    bulk = body or f"{prefix}_b"
    lines = []
    if "g" in block.pins:
        fingers = len(block.pins["g"])
        for index in range(fingers):
            lines.append(f"X{prefix}{index + 1} {prefix}_d {prefix}_g {prefix}_s {bulk} {model} {size}")
        return lines
    for side in ("a", "b"):
        for index in range(len(block.pins["g" + side])):
            lines.append(f"X{prefix}{side}{index + 1} {prefix}_d{side} {prefix}_g{side} {prefix}_s "
                         f"{bulk} {model} {size}")
    return lines


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m hyaline_loop.layout.probe OUTDIR")
    print(" ".join(build(sys.argv[1])))
