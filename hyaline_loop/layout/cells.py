import os
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from hyaline_loop.blocks.netlist import cards
from hyaline_loop.files import BuildError

from . import tech
from .primitives import device, guard_ring, label, matched_pair, mim, ratioed_pair, resistor_array, wire
from .shapes import nm

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RES = "sky130_fd_pr__res_xhigh_po"
KINDS = {NFET: "nfet", PFET: "pfet"}
DIVIDER = [f"rd{index}" for index in range(1, 11)]

# placement by instance name, while sizes and nodes come from the netlist
PLANS = {
    "ota": {
        "pairs": [("mn1", "mn2"), ("mp1", "mp2")],
        "order": ["mc2", "mb4", "mb5", "mb6", "md3", "md4", "mn3", "mn1", "mn6", "mn7", "mn8", "mn9",
                  "mn4", "mn5", "mno",
                  "mc1", "mb0", "mb1", "mb2", "mb3", "md1", "mp3", "mp4", "mp5", "mp6", "mp7",
                  "md2", "mp1", "mp8", "mp9", "mpo"],
    },
    "comparator": {
        "pairs": [("m1", "m2"), ("m5", "m6")],
        # inner nets that the delay bench times on the extracted netlist
        "labels": ["decision"],
        "order": ["mt", "m1", "m3", "m4", "mbn1", "mbn2", "mln1", "mln2", "mln3", "mln4", "mcn", "mtn1", "mtn2",
                  "mfn1", "mfn2", "mon1", "mon2",
                  "mr3", "mr1", "m5", "mr2", "mr4", "mbp1", "mbp2", "mlp1", "mlp2", "mlp3", "mlp4", "mcp",
                  "mtp1", "mtp2", "mfp1", "mfp2", "mop1", "mop2"],
    },
    "bias": {
        "pairs": [],
        "ratioed": [("m1", "m2")],
        # each array's letters and the resistors in series that each letter draws, in the array's order
        "arrays": [
            ("reference", {"A": ["r"]}, "A"),
            ("divider", {"A": DIVIDER[:7], "B": DIVIDER[7:], "C": ["rf1", "rf2"], "D": ["rf3", "rf4"]},
             "CDAABAABAABADC"),
            ("vcm", {"A": [f"rv{index}" for index in range(1, 5)], "B": [f"rv{index}" for index in range(5, 9)]},
             "ABBAABBA"),
        ],
        "order": ["m1", "mc1", "mc2", "mb1", "mb2", "mo1", "mt1", "mo2", "mt2", "mo3", "mt3", "ms5", "ms6", "ms7",
                  "ma3", "ma4", "ma5", "mf",
                  "mp1", "mq1", "mp2", "mq2", "mb3", "ma0", "ma1", "ma2", "ma6", "ms1", "ms2", "ms3", "ms4",
                  "reference", "divider", "vcm"],
    },
}

# spacing in um
UNIT_GAP = 0.3
WELL_GAP = 2.5
# urpm.2 keeps the marker of two resistor arrays 0.84 um apart
ARRAY_GAP = 1.0
ROW_GAP = 1.5
ROW_SPACE_MIN = 3.0
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.8
TRACK_OFFSET = 0.6
RISER_WIDTH = 0.4
RISER_PITCH = 1.0
RISER_END = 0.2
TRACK_END = 0.3
CAP_CLEARANCE = 3.0
CAP_GAP = 3.0
# magic wants 1.34 um from capm to other met3, klayout 1.2 um from the plate
CAP_KEEP = 2.0
LEG_WIDTH = 1.0
LEG_PITCH = 2.0
LEG_RISE = 1.5
RING_CLEARANCE = 1.5
LABEL_LENGTH = 1.0


@dataclass
class Element:
    name: str
    model: str
    nodes: list
    w: float
    l: float
    nf: int = 1


@dataclass
class Unit:
    names: list
    kind: str
    body: str
    nets: dict
    block: object = None
    x: float = 0.0
    y: float = 0.0
    shape: str = "device"
    order: str = ""
    size: tuple = ()


@dataclass
class Channel:
    edge: float = 0.0
    direction: int = 1
    strips: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)

    def height(self):
        return TRACK_OFFSET * 2 + (len(self.strips) - 1) * TRACK_PITCH if self.strips else 0.0


def read_netlist(path, cell):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BuildError(f"{path}: cannot read the netlist ({error})") from None

    ports, elements, inside = None, [], False
    for card in cards(text):
        words = card.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2 or words[1] != cell:
                continue
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            elements.append(_element(path, words))
        elif inside:
            raise BuildError(f"{path}: cannot read the card {card[:60]!r}")
    if ports is None:
        raise BuildError(f"{path}: no subcircuit {cell}")
    if not elements:
        raise BuildError(f"{path}: subcircuit {cell} has no devices")
    names = [element.name for element in elements]
    repeated = sorted(name for name, count in Counter(names).items() if count > 1)
    if repeated:
        raise BuildError(f"{path}: instances {', '.join(repeated)} appear twice")
    return ports, elements


def _element(path, words):
    name = words[0][1:].lower()
    model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
    if model not in (NFET, PFET, MIM, RES):
        raise BuildError(f"{path}: {words[0]} has no model this layout can draw")
    at = words.index(model)
    nodes = words[1:at]
    fields = {}
    for word in words[at + 1:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise BuildError(f"{path}: {words[0]}: cannot read {word!r}")
        fields[key.lower()] = value
    for key in ("m", "mult"):
        if key in fields:
            raise BuildError(f"{path}: {words[0]}: {key}= is not drawn; repeat the instance instead")

    def number(key, default=None):
        if key not in fields and default is not None:
            return default
        try:
            value = float(fields[key])
        except (KeyError, ValueError):
            raise BuildError(f"{path}: {words[0]}: {key.upper()} is missing or not a number") from None
        if not value > 0:
            raise BuildError(f"{path}: {words[0]}: {key.upper()} = {value:g} is not positive")
        return value

    w, l = number("w"), number("l")
    if model == MIM:
        if len(nodes) != 2:
            raise BuildError(f"{path}: {words[0]}: a MiM capacitor needs two nodes, not {len(nodes)}")
        return Element(name, model, nodes, w, l)
    if model == RES:
        if len(nodes) != 3:
            raise BuildError(f"{path}: {words[0]}: a res_xhigh_po needs three nodes, not {len(nodes)}")
        return Element(name, model, nodes, w, l)
    if len(nodes) != 4:
        raise BuildError(f"{path}: {words[0]}: a MOSFET needs four nodes, not {len(nodes)}")
    nf = number("nf", 1.0)
    if nf != int(nf):
        raise BuildError(f"{path}: {words[0]}: nf = {nf:g} is not a whole number")
    return Element(name, model, nodes, w, l, int(nf))


def _units(cell, elements):
    plan = PLANS[cell]
    mos = {element.name: element for element in elements if element.model in KINDS}
    units, taken = {}, set()
    for first, second in plan["pairs"]:
        if first not in mos or second not in mos:
            raise BuildError(f"{cell}: the matched pair {first}/{second} is not in the netlist")
        a, b = mos[first], mos[second]
        if (a.model, a.w, a.l, a.nf) != (b.model, b.w, b.l, b.nf):
            raise BuildError(f"{cell}: {first} and {second} differ in model or size, so cannot be matched")
        if a.nodes[2:] != b.nodes[2:]:
            raise BuildError(f"{cell}: {first} and {second} do not share source and body")
        nets = {"da": a.nodes[0], "ga": a.nodes[1], "db": b.nodes[0], "gb": b.nodes[1],
                "s": a.nodes[2], "b": a.nodes[3]}
        units[first] = Unit([first, second], KINDS[a.model], a.nodes[3], nets, shape="pair")
        taken |= {first, second}
    for first, second in plan.get("ratioed", []):
        units[first] = _ratioed(cell, mos, first, second)
        taken |= {first, second}
    units.update(_arrays(cell, plan, elements))
    for name, element in mos.items():
        if name not in taken:
            d, g, s, b = element.nodes
            units[name] = Unit([name], KINDS[element.model], b, {"d": d, "g": g, "s": s, "b": b})
    ranked = {name: index for index, name in enumerate(plan["order"])}
    return sorted(units.values(), key=lambda unit: (ranked.get(unit.names[0], len(ranked)), unit.names[0]))


def _ratioed(cell, mos, first, second):
    if first not in mos or second not in mos:
        raise BuildError(f"{cell}: the ratioed pair {first}/{second} is not in the netlist")
    a, b = mos[first], mos[second]
    if (a.model, a.l, a.w / a.nf) != (b.model, b.l, b.w / b.nf):
        raise BuildError(f"{cell}: {first} and {second} differ in model, length or finger, so cannot be ratioed")
    if a.nodes[1] != b.nodes[1] or a.nodes[3] != b.nodes[3]:
        raise BuildError(f"{cell}: {first} and {second} do not share gate and body")
    nets = {"g": a.nodes[1], "da": a.nodes[0], "sa": a.nodes[2], "db": b.nodes[0], "sb": b.nodes[2],
            "b": a.nodes[3]}
    return Unit([first, second], KINDS[a.model], a.nodes[3], nets, shape="ratioed")


def _chain_ends(cell, group, resistors):
    missing = [name for name in group if name not in resistors]
    if missing:
        raise BuildError(f"{cell}: resistors {', '.join(missing)} of an array are not in the netlist")
    ends = Counter(node for name in group for node in resistors[name].nodes[:2])
    outer = sorted(node for node, count in ends.items() if count == 1)
    inner = [node for node, count in ends.items() if count > 2]
    if len(outer) != 2 or inner:
        raise BuildError(f"{cell}: resistors {', '.join(group)} are not one chain in series")
    return outer


def _arrays(cell, plan, elements):
    resistors = {element.name: element for element in elements if element.model == RES}
    units, drawn = {}, set()
    for name, letters, order in plan.get("arrays", []):
        members = [resistors.get(member) for group in letters.values() for member in group]
        sizes = {(member.w, member.l) for member in members if member is not None}
        bodies = {member.nodes[2] for member in members if member is not None}
        if len(sizes) > 1 or len(bodies) > 1:
            raise BuildError(f"{cell}: the units of array {name} differ in size or body")
        nets = {"dummy": next(iter(bodies), "")}
        for letter, group in letters.items():
            first, last = _chain_ends(cell, group, resistors)
            nets[f"{letter}1"], nets[f"{letter}2"] = first, last
            if order.count(letter) != len(group):
                raise BuildError(f"{cell}: array {name} draws {order.count(letter)} units of {letter}, "
                                 f"where {len(group)} resistors are in series")
        if not sizes:
            raise BuildError(f"{cell}: array {name} has no resistor in the netlist")
        unit = Unit([name], "res", nets["dummy"], nets, shape="array", order=order, size=sizes.pop())
        units[name] = unit
        drawn |= {member for group in letters.values() for member in group}
    stray = sorted(set(resistors) - drawn)
    if stray:
        raise BuildError(f"{cell}: resistors {', '.join(stray)} are in no array of the layout plan")
    return units


def _rows(cell, units):
    nmos = [unit for unit in units if unit.kind == "nfet"]
    pmos = [unit for unit in units if unit.kind == "pfet"]
    substrate = Counter(unit.body for unit in nmos).most_common(1)
    stray = sorted({unit.names[0] for unit in nmos if substrate and unit.body != substrate[0][0]})
    if stray:
        raise BuildError(f"{cell}: nfet bodies other than {substrate[0][0]} need isolation "
                         f"that this layout does not draw ({', '.join(stray)})")
    main = Counter(unit.body for unit in pmos).most_common(1)
    main = main[0][0] if main else None
    # resistors lowest, so that the capacitors beside the top row find every net's track below them
    rows = [[unit for unit in units if unit.kind == "res"], nmos, [unit for unit in pmos if unit.body == main],
            [unit for unit in pmos if unit.body != main]]
    return [row for row in rows if row], substrate[0][0] if substrate else None


def _draw_units(layout, cell, elements, units):
    for unit in units:
        name = f"{cell}_{'_'.join(unit.names)}"
        try:
            if unit.shape == "array":
                unit.block = resistor_array(layout, name, *unit.size, unit.order)
                continue
            element = elements[unit.names[0]]
            if unit.shape == "pair":
                unit.block = matched_pair(layout, name, unit.kind, element.w, element.l, element.nf)
            elif unit.shape == "ratioed":
                other = elements[unit.names[1]]
                unit.block = ratioed_pair(layout, name, unit.kind, element.w / element.nf, element.l, element.nf,
                                          other.nf)
            else:
                unit.block = device(layout, name, unit.kind, element.w, element.l, element.nf)
        except ValueError as error:
            raise BuildError(f"{cell}: {'/'.join(unit.names)}: {error}") from None


def _place_row(row):
    x = 0.0
    groups = []
    for index, unit in enumerate(row):
        if index:
            if unit.kind == "res":
                x += ARRAY_GAP
            else:
                x += UNIT_GAP if unit.body == row[index - 1].body else WELL_GAP
        unit.x = x - unit.block.bbox.left
        x = unit.x + unit.block.bbox.right
        if not groups or groups[-1][0] != unit.body:
            groups.append((unit.body, []))
        groups[-1][1].append(unit)
    return groups


def _strips(row, below, above):
    for unit in row:
        for pin_name, pins in unit.block.pins.items():
            net = unit.nets[pin_name]
            for pin in pins:
                channel = above if pin.reach == "top" else below
                side = "top" if pin.reach == "top" else "bottom"
                channel.strips.setdefault(net, []).append((unit, pin, side))


def _assign_tracks(channel):
    ordered = sorted(channel.strips, key=lambda net: (-len(channel.strips[net]), net))
    for index, net in enumerate(ordered):
        channel.tracks[net] = channel.edge + channel.direction * (TRACK_OFFSET + index * TRACK_PITCH)


def _via(cell, pair, x, y, size):
    half = nm(size / 2)
    cell.shapes(cell.layout().layer(*pair)).insert(db.Box(nm(x) - half, nm(y) - half, nm(x) + half, nm(y) + half))


def _pad(cell, pair, x, y, width, height):
    cell.shapes(cell.layout().layer(*pair)).insert(
        db.Box(nm(x - width / 2), nm(y - height / 2), nm(x + width / 2), nm(y + height / 2)))


def build(cell, netlist_path, gds_path):
    if cell not in PLANS:
        raise BuildError(f"no layout plan for cell {cell}")
    ports, elements = read_netlist(netlist_path, cell)
    gds_path = Path(gds_path)
    partial = gds_path.with_name(gds_path.name + ".partial")
    try:
        layout = _layout(cell, ports, elements)
        gds_path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        layout.write(str(partial), options)
        os.replace(partial, gds_path)
    finally:
        if partial.exists():
            partial.unlink()
    return gds_path


def _layout(cell, ports, elements):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(cell)
    mos = {element.name: element for element in elements if element.model in KINDS}
    capacitors = sorted((element for element in elements if element.model == MIM), key=lambda e: e.name)

    units = _units(cell, elements)
    rows, substrate = _rows(cell, units)
    _draw_units(layout, cell, {element.name: element for element in elements}, units)

    # rows along x, each with a routing channel below and above
    bands = []
    wells = []
    for row in rows:
        groups = _place_row(row)
        if row[0].kind == "pfet":
            wells.append(groups)
        below, above = Channel(direction=-1), Channel(direction=1)
        _strips(row, below, above)
        bands.append((row, below, above))

    # rows up the y axis
    y = 0.0
    previous_top = None
    channel_tops = []
    for row, below, above in bands:
        bottom = y + below.height()
        if previous_top is not None:
            bottom = max(bottom, previous_top + ROW_SPACE_MIN)
        for unit in row:
            unit.y = bottom - unit.block.bbox.bottom
            top.insert(db.DCellInstArray(unit.block.cell.cell_index(), db.DTrans(unit.x, unit.y)))
        height = max(unit.block.bbox.height() for unit in row)
        below.edge, above.edge = bottom, bottom + height
        _assign_tracks(below)
        _assign_tracks(above)
        previous_top = bottom + height
        y = previous_top + above.height() + ROW_GAP
        channel_tops.append(previous_top + above.height())

    # one n-well over each run of devices with the same body
    nwell = layout.layer(*tech.NWELL)
    for groups in wells:
        for _, members in groups:
            box = db.DBox()
            for unit in members:
                box += unit.block.cell.dbbox_per_layer(nwell).moved(unit.x, unit.y)
            top.shapes(nwell).insert(box)

    tracks = _draw_strips(top, bands)

    # capacitors beside the last row, or above a single row
    if len(bands) > 1:
        caps_bottom = channel_tops[-2] + CAP_CLEARANCE
        last = db.DBox()
        for unit in bands[-1][0]:
            last += unit.block.bbox.moved(unit.x, unit.y)
        caps_left = last.right + CAP_CLEARANCE
    else:
        caps_bottom = y + CAP_CLEARANCE
        caps_left = 0.0
    via_y = caps_bottom - LEG_RISE
    ends, zone = _capacitors(layout, top, cell, capacitors, caps_left, caps_bottom, via_y)

    # met3 risers: one across each net's channels, one down from each capacitor terminal
    content = top.dbbox()
    used = [x for points in ends.values() for x, _ in points]
    for net in sorted(set(tracks) | set(ends)):
        spans = tracks.get(net, [])
        for x, reach in ends.get(net, []):
            lower = [span for span in spans if span[0] < via_y - RISER_END]
            if not lower:
                raise BuildError(f"{cell}: net {net} has no track below its capacitor")
            span = max(lower)
            _riser(top, x, [span], reach)
        if len(spans) > 1:
            want = sum(low + high for _, low, high in spans) / (2 * len(spans))
            highest = max(span[0] for span in spans)
            blocked = zone if zone is not None and highest + RISER_END > via_y - RISER_PITCH else None
            x = _free_column(want, used, content, blocked)
            used.append(x)
            _riser(top, x, spans)

    for spans in tracks.values():
        for ty, low, high in spans:
            wire(top, "met2", [(low - TRACK_END + TRACK_WIDTH / 2, ty), (high + TRACK_END - TRACK_WIDTH / 2, ty)],
                 TRACK_WIDTH)

    # guard ring around it all, tied to the substrate net's tracks
    inner = top.dbbox().enlarged(RING_CLEARANCE, RING_CLEARANCE)
    ring = guard_ring(layout, f"{cell}_guard_ring", inner, "p")
    top.insert(db.DCellInstArray(ring.cell.cell_index(), db.DTrans()))
    ring_x = inner.left - tech.TAP_WIDTH / 2
    for ty, low, _ in tracks.get(substrate, []):
        wire(top, "met2", [(ring_x - TRACK_END + TRACK_WIDTH / 2, ty), (low, ty)], TRACK_WIDTH)
        _via(top, tech.VIA1, ring_x, ty, tech.VIA1_SIZE)

    # port labels at the left end of each port's lowest track, and the same for the named inner nets
    for port in ports + PLANS[cell].get("labels", []):
        if port not in tracks:
            raise BuildError(f"{cell}: net {port} connects to no device")
        ty, low, _ = min(tracks[port])
        x0 = (ring_x if port == substrate else low) - TRACK_END
        label(top, "met2", db.DBox(x0, ty - TRACK_WIDTH / 2, x0 + LABEL_LENGTH, ty + TRACK_WIDTH / 2), port)
    return layout


def _draw_strips(top, bands):
    tracks = {}
    for _, below, above in bands:
        for channel in (below, above):
            for net, entries in channel.strips.items():
                ty = channel.tracks[net]
                xs = []
                for unit, pin, side in entries:
                    xc = unit.x + pin.box.center().x
                    edge = unit.y + (pin.box.top if side == "top" else pin.box.bottom)
                    wire(top, "met1", [(xc, edge), (xc, ty)], tech.STRIP_WIDTH)
                    _via(top, tech.VIA1, xc, ty, tech.VIA1_SIZE)
                    _pad(top, tech.MET1, xc, ty, tech.VIA1_SIZE + 2 * tech.VIA1_ENCLOSURE,
                         tech.VIA1_SIZE + 2 * tech.VIA1_ENCLOSURE_END)
                    xs.append(xc)
                tracks.setdefault(net, []).append([ty, min(xs), max(xs)])
    return tracks


def _capacitors(layout, top, cell, capacitors, left, bottom, via_y):
    ends = {}
    placed = []
    for element in capacitors:
        try:
            block = mim(layout, f"{cell}_{element.name}", element.w, element.l, 1)
        except ValueError as error:
            raise BuildError(f"{cell}: {element.name}: {error}") from None
        ox, oy = left - block.bbox.left, bottom - block.bbox.bottom
        top.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(ox, oy)))
        left = ox + block.bbox.right + CAP_GAP
        placed.append((element, block, ox, oy))
    if not placed:
        return ends, None
    right = left - CAP_GAP
    ceiling = max(block.pins["top"][0].box.top + oy for _, block, _, oy in placed)

    # bottom plates straight down, top plates over to met4 legs on the right
    for index, (element, block, ox, oy) in enumerate(placed):
        plate = block.pins["bottom"][0].box.moved(ox, oy)
        lid = block.pins["top"][0].box.moved(ox, oy)
        ends.setdefault(element.nodes[1], []).append((plate.center().x, plate.center().y))
        rank = len(placed) - 1 - index
        leg_x = right + LEG_RISE + LEG_WIDTH / 2 + rank * LEG_PITCH
        if rank:
            rise = ceiling + LEG_RISE + rank * LEG_PITCH - LEG_WIDTH / 2
            points = [(lid.center().x, lid.center().y), (lid.center().x, rise), (leg_x, rise), (leg_x, via_y)]
        else:
            points = [(lid.left + LEG_WIDTH / 2, lid.center().y), (leg_x, lid.center().y), (leg_x, via_y)]
        wire(top, "met4", points, LEG_WIDTH)
        _via(top, tech.VIA3, leg_x, via_y, tech.VIA3_SIZE)
        ends.setdefault(element.nodes[0], []).append((leg_x, via_y))
    zone = (placed[0][2] + placed[0][1].bbox.left - CAP_KEEP,
            right + LEG_RISE + len(placed) * LEG_PITCH + CAP_KEEP)
    return ends, zone


def _riser(top, x, spans, reach=None):
    levels = [span[0] for span in spans]
    low, high = min(levels), max(levels)
    if reach is not None:
        low, high = min(low, reach), max(high, reach)
    wire(top, "met3", [(x, low - RISER_END + RISER_WIDTH / 2), (x, high + RISER_END - RISER_WIDTH / 2)],
         RISER_WIDTH)
    for span in spans:
        _via(top, tech.VIA2, x, span[0], tech.VIA2_SIZE)
        span[1], span[2] = min(span[1], x), max(span[2], x)


def _free_column(want, used, content, blocked):
    start = content.left + RISER_PITCH
    slots = int((content.right - start) / RISER_PITCH)
    candidates = sorted((start + index * RISER_PITCH for index in range(slots + 1)), key=lambda x: abs(x - want))
    for x in candidates:
        if blocked is not None and blocked[0] <= x <= blocked[1]:
            continue
        if all(abs(x - other) >= RISER_PITCH - 1e-6 for other in used):
            return round(x / tech.GRID) * tech.GRID
    raise BuildError("no free column for a riser")
