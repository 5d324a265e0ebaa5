import itertools
from dataclasses import dataclass

from . import tech
from .shapes import STEP, Canvas, contact_run, floor_grid, nm

SD = nm(tech.SOURCE_DRAIN_WIDTH)
TAP_WIDTH = nm(tech.TAP_WIDTH)
CONTACT = nm(tech.CONTACT)
MCON = nm(tech.MCON_SIZE)
STRIP = nm(tech.STRIP_WIDTH)
VIA = nm(tech.VIA1_SIZE)
VIA_PAD_WIDTH = nm(tech.VIA1_SIZE + 2 * tech.VIA1_ENCLOSURE)
VIA_PAD_HEIGHT = nm(tech.VIA1_SIZE + 2 * tech.VIA1_ENCLOSURE_END)
ROW_HEIGHT = nm(tech.VIA1_SIZE + 2 * tech.VIA1_ENCLOSURE)
ROW_PITCH = ROW_HEIGHT + nm(tech.MET2_SPACE)
ROW_END = nm(tech.VIA1_ENCLOSURE_END)

# vertical stack below the diffusion, measured down from its bottom edge
GATE_CONTACT_TOP = nm(tech.GATE_CONTACT_DIFF_SPACE)
GATE_CONTACT_BOTTOM = GATE_CONTACT_TOP + CONTACT
GATE_POLY_BOTTOM = GATE_CONTACT_BOTTOM + nm(tech.POLY_CONTACT_ENCLOSURE)
GATE_PAD_TOP = GATE_CONTACT_TOP - nm(tech.MET1_MCON_END)
BOTTOM_ROWS = nm(0.56)
TOP_ROWS = nm(0.20)
EDGE_PAD = (VIA_PAD_HEIGHT - ROW_HEIGHT) // 2
LI_LENGTH = nm(0.35)


@dataclass
class Island:
    columns: list
    gates: list
    tapped: bool = False


def device(layout, name, kind, w, l, fingers, taps=("left", "right")):
    if fingers < 1:
        raise ValueError("a device needs at least one finger")
    columns = ["s" if i % 2 == 0 else "d" for i in range(fingers + 1)]
    islands = _split(columns, ["g"] * fingers, l, 0)
    return _row(layout, name, kind, w / fingers, l, islands, taps, ["d"], ["s", "g"])


def matched_pair(layout, name, kind, w, l, fingers):
    if fingers < 2 or fingers % 2:
        raise ValueError("a matched pair needs an even number of fingers per device")
    order = "ABBA" * (fingers // 2)
    gates = ["ga" if unit == "A" else "gb" for unit in order]

    # neighbours of one device share a drain, A and B meet on the source
    columns = []
    for left, right in zip(order, order[1:]):
        columns.append("s" if left != right else "d" + left.lower())
    columns = ["d" + order[0].lower()] + columns + ["d" + order[-1].lower()]

    dummy = Island(["b", "b"], ["b"])
    ends = 2 * SD + nm(l) + nm(tech.MV_DIFF_SPACE)
    islands = _split(columns, gates, l, ends)
    return _row(layout, name, kind, w / fingers, l, [dummy, *islands, dummy],
                ("left", "right"), ["da", "db"], ["s", "ga", "gb"])


def ratioed_pair(layout, name, kind, finger_w, l, fingers_a, fingers_b):
    if min(fingers_a, fingers_b) < 1:
        raise ValueError("a ratioed pair needs at least one finger per device")
    if fingers_a % 2 and fingers_b % 2:
        raise ValueError(f"{fingers_a} and {fingers_b} fingers cannot share a centroid, as both counts are odd")
    order = _centred_order(fingers_a, fingers_b)

    # one island per run of a device; runs right of the centre are mirrored, so that
    # each device has as many fingers with the source left as right
    islands = []
    start = 0
    for letter, run in itertools.groupby(order):
        fingers = len(list(run))
        columns = [("s" if index % 2 == 0 else "d") + letter.lower() for index in range(fingers + 1)]
        if 2 * start + fingers > len(order):
            columns.reverse()
        islands += _split(columns, ["g"] * fingers, l, 0)
        start += fingers

    dummy = Island(["b", "b"], ["b"])
    ends = 2 * SD + nm(l) + nm(tech.MV_DIFF_SPACE)
    _tap_breaks(islands, l, ends)
    return _row(layout, name, kind, finger_w, l, [dummy, *islands, dummy],
                ("left", "right"), ["da", "db"], ["sa", "sb", "g"])


def _split(columns, gates, length, ends):
    # taps between islands keep all diffusion within latch-up reach of a tap. The cuts
    # are mirrored about the centre, so a matched pair stays common centroid.
    gate = nm(length)
    count = len(gates)
    for pieces in range(1, count + 1):
        bounds = [0, *_mirrored_cuts(count, pieces), count]
        spans = [(high - low + 1) * SD + (high - low) * gate for low, high in zip(bounds, bounds[1:])]
        spans[0] += ends
        spans[-1] += ends
        if max(spans) <= nm(tech.LATCHUP_SPAN) or pieces == count:
            break
    return [Island(columns[low:high + 1], gates[low:high], index > 0)
            for index, (low, high) in enumerate(zip(bounds, bounds[1:]))]


def _centred_order(fingers_a, fingers_b):
    # the scarcer device spread evenly over one half and mirrored into the other;
    # an odd count takes the middle
    half = (fingers_a + fingers_b) // 2
    middle = "A" if fingers_a % 2 else "B" if fingers_b % 2 else ""
    few, many = ("A", "B") if fingers_a <= fingers_b else ("B", "A")
    count = min(fingers_a, fingers_b) // 2
    left = [many] * half
    for index in range(count):
        left[(2 * index + 1) * half // (2 * count)] = few
    return "".join(left) + middle + "".join(reversed(left))


def _mirrored_cuts(count, pieces):
    cuts = {count * index // pieces for index in range(1, pieces // 2 + 1)}
    cuts |= {count - cut for cut in cuts}
    return sorted(cut for cut in cuts if 0 < cut < count)


def _tap_breaks(islands, length, ends):
    # taps in the diffusion breaks, mirrored like _split's, until every stretch between taps is in
    # latch-up reach; islands that _split already tapped keep their tap
    gate = nm(length)
    widths = [len(island.columns) * SD + len(island.gates) * gate for island in islands]
    kept = [island.tapped for island in islands]
    count = len(islands)
    for pieces in range(1, count + 1):
        cuts = set(_mirrored_cuts(count, pieces))
        for index, island in enumerate(islands):
            island.tapped = kept[index] or index in cuts
        spans = [0]
        for index, (island, width) in enumerate(zip(islands, widths)):
            if index and island.tapped:
                spans.append(0)
            elif index:
                spans[-1] += nm(tech.MV_DIFF_SPACE)
            spans[-1] += width
        spans[0] += ends
        spans[-1] += ends
        if max(spans) <= nm(tech.LATCHUP_SPAN):
            return


def _row(layout, name, kind, finger_width, length, islands, taps, top_nets, bottom_nets):
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"unknown device kind {kind!r}")
    if finger_width < tech.FINGER_WIDTH_MIN - 1e-9:
        raise ValueError(f"finger width {finger_width:.3f} um is under {tech.FINGER_WIDTH_MIN} um")
    if length < tech.GATE_LENGTH_MIN - 1e-9:
        raise ValueError(f"gate length {length} um is under {tech.GATE_LENGTH_MIN} um")

    canvas = Canvas(layout, name)
    width = floor_grid(int(finger_width / tech.DBU + 1e-6))
    gate = nm(length)
    nfet = kind == "nfet"
    margin = nm(tech.HVI_ENCLOSURE if nfet else tech.NWELL_ENCLOSURE)

    # horizontal plan
    x = margin
    tap_boxes = []
    if "left" in taps:
        tap_boxes.append(x)
        x += TAP_WIDTH + nm(tech.DIFF_TAP_SPACE)
    plan = []
    for order, island in enumerate(islands):
        if order and island.tapped:
            x += nm(tech.DIFF_TAP_SPACE)
            tap_boxes.append(x)
            x += TAP_WIDTH + nm(tech.DIFF_TAP_SPACE)
        elif order:
            x += nm(tech.MV_DIFF_SPACE)
        column_x, gate_x = [], []
        left = x
        for index, net in enumerate(island.columns):
            column_x.append(x + SD // 2)
            x += SD
            if index < len(island.gates):
                gate_x.append(x)
                x += gate
        plan.append((island, left, x, column_x, gate_x))
    diff_left, diff_right = plan[0][1], plan[-1][2]
    if "right" in taps:
        x += nm(tech.DIFF_TAP_SPACE)
        tap_boxes.append(x)
        x += TAP_WIDTH
    right = x + margin

    strips = {}
    count = {}
    for island in islands:
        for net in island.columns + island.gates:
            count[net] = count.get(net, 0) + 1
    bottom_rows = [net for net in bottom_nets if count.get(net, 0) > 1]
    top_rows = [net for net in top_nets if count.get(net, 0) > 1]

    # diffusion, gates and contacts
    for island, left, island_right, column_x, gate_x in plan:
        canvas.rect(tech.DIFF, left, 0, island_right, width)
        for net, x0 in zip(island.gates, gate_x):
            canvas.rect(tech.POLY, x0, -GATE_POLY_BOTTOM, x0 + gate, width + nm(tech.POLY_ENDCAP))
            centre = x0 + floor_grid(gate // 2)
            canvas.centred(tech.LICON, centre, -(GATE_CONTACT_TOP + CONTACT // 2), CONTACT)
            canvas.rect(tech.LI1, centre - STRIP // 2, -GATE_POLY_BOTTOM, centre + STRIP // 2,
                        -(GATE_CONTACT_TOP - nm(tech.LI_CONTACT_END)))
            if net != "b":
                canvas.centred(tech.MCON, centre, -(GATE_CONTACT_TOP + CONTACT // 2), MCON)
        for net, xc in zip(island.columns, column_x):
            _contact_column(canvas, xc, width, metal=net != "b")
        npc_left = gate_x[0] + floor_grid(gate // 2) - CONTACT // 2 - nm(tech.NPC_ENCLOSURE)
        npc_right = gate_x[-1] + floor_grid(gate // 2) + CONTACT // 2 + nm(tech.NPC_ENCLOSURE)
        canvas.rect(tech.NPC, npc_left, -(GATE_CONTACT_BOTTOM + nm(tech.NPC_ENCLOSURE)),
                    npc_right, -(GATE_CONTACT_TOP - nm(tech.NPC_ENCLOSURE)))

    # extent of the rows decides the cell's height
    bottom = -(BOTTOM_ROWS + len(bottom_rows) * ROW_PITCH - nm(tech.MET2_SPACE) + EDGE_PAD) \
        if bottom_rows else -BOTTOM_ROWS
    top = width + TOP_ROWS + len(top_rows) * ROW_PITCH - nm(tech.MET2_SPACE) + EDGE_PAD \
        if top_rows else width + nm(0.40)

    # strips to the cell edge
    for island, left, island_right, column_x, gate_x in plan:
        for net, xc in zip(island.columns, column_x):
            if net == "b":
                continue
            low, high = _mcon_span(width)
            if net in top_nets:
                box = canvas.rect(tech.MET1, xc - STRIP // 2, low - nm(tech.MET1_MCON_END),
                                  xc + STRIP // 2, top)
                strips.setdefault(net, []).append((xc, box, "top"))
            else:
                box = canvas.rect(tech.MET1, xc - STRIP // 2, bottom,
                                  xc + STRIP // 2, high + nm(tech.MET1_MCON_END))
                strips.setdefault(net, []).append((xc, box, "bottom"))
        for net, x0 in zip(island.gates, gate_x):
            if net == "b":
                continue
            xc = x0 + floor_grid(gate // 2)
            box = canvas.rect(tech.MET1, xc - STRIP // 2, bottom, xc + STRIP // 2, -GATE_PAD_TOP)
            strips.setdefault(net, []).append((xc, box, "bottom"))

    # body taps, dummies tied to them in li1
    for tx in tap_boxes:
        canvas.rect(tech.TAP, tx, 0, tx + TAP_WIDTH, width)
        xc = tx + TAP_WIDTH // 2
        for y in contact_run(width, CONTACT, nm(tech.CONTACT_PITCH), nm(tech.TAP_CONTACT_END)):
            canvas.rect(tech.LICON, xc - CONTACT // 2, y, xc + CONTACT // 2, y + CONTACT)
        _li_and_mcon(canvas, xc, width, nm(tech.TAP_CONTACT_END))
        box = canvas.rect(tech.MET1, xc - STRIP // 2, bottom, xc + STRIP // 2, top)
        strips.setdefault("b", []).append((xc, box, "both"))
    for island, left, island_right, column_x, gate_x in plan:
        if set(island.columns) | set(island.gates) != {"b"}:
            continue
        near = min(tap_boxes, key=lambda tx: abs(tx - left))
        x0 = min(near + TAP_WIDTH // 2 - nm(tech.LI_WIDTH) // 2, column_x[0] - CONTACT // 2)
        x1 = max(near + TAP_WIDTH // 2 + nm(tech.LI_WIDTH) // 2, column_x[-1] + CONTACT // 2)
        low, high = _li_span(width)
        canvas.rect(tech.LI1, x0, -GATE_POLY_BOTTOM, x1, high)

    # met2 rows join the strips of one net
    for side, nets in (("bottom", bottom_rows), ("top", top_rows)):
        for index, net in enumerate(nets):
            if side == "bottom":
                y0 = -(BOTTOM_ROWS + index * ROW_PITCH + ROW_HEIGHT)
            else:
                y0 = width + TOP_ROWS + index * ROW_PITCH
            xs = [xc for xc, _, _ in strips[net]]
            canvas.rect(tech.MET2, min(xs) - VIA // 2 - ROW_END, y0,
                        max(xs) + VIA // 2 + ROW_END, y0 + ROW_HEIGHT)
            for xc in xs:
                yc = y0 + ROW_HEIGHT // 2
                canvas.centred(tech.VIA1, xc, yc, VIA)
                canvas.centred(tech.MET1, xc, yc, VIA_PAD_WIDTH, VIA_PAD_HEIGHT)

    # implants, wells and markers
    implant = nm(tech.IMPLANT_ENCLOSURE)
    half_space = nm(tech.DIFF_TAP_SPACE) // 2
    diff_implant, tap_implant = (tech.NSDM, tech.PSDM) if nfet else (tech.PSDM, tech.NSDM)
    edges = [diff_left - implant]
    for tx in tap_boxes:
        low = tx - half_space if tx > diff_left else tx - implant
        high = tx + TAP_WIDTH + half_space if tx < diff_right else tx + TAP_WIDTH + implant
        canvas.rect(tap_implant, low, -implant, high, width + implant)
        if diff_left < tx < diff_right:
            edges += [low, high]
    edges.append(diff_right + implant)
    if "left" in taps:
        edges[0] = tap_boxes[0] + TAP_WIDTH + half_space
    if "right" in taps:
        edges[-1] = tap_boxes[-1] - half_space
    segments = list(zip(edges[::2], edges[1::2]))
    for low, high in segments:
        canvas.rect(diff_implant, low, -implant, high, width + implant)
    if nfet:
        grow = nm(tech.HVNTM_ENCLOSURE)
        for low, high in segments:
            inside = [(left, right) for _, left, right, _, _ in plan if low < left < high]
            canvas.rect(tech.HVNTM, inside[0][0] - grow, -grow, inside[-1][1] + grow, width + grow)
    else:
        well = nm(tech.NWELL_ENCLOSURE)
        canvas.rect(tech.NWELL, 0, -well, right, width + well)
    canvas.rect(tech.HVI, 0, bottom, right, top)

    for net, entries in strips.items():
        for _, box, reach in entries:
            canvas.pin(net, "met1", box, reach)
    canvas.move(0, -bottom)
    block = canvas.block()
    block.finger_width = width * tech.DBU
    block.length = gate * tech.DBU
    return block


def _li_span(width, end=nm(tech.DIFF_CONTACT_ENCLOSURE)):
    starts = contact_run(width, CONTACT, nm(tech.CONTACT_PITCH), end)
    low = starts[0] - nm(tech.LI_CONTACT_END)
    high = starts[-1] + CONTACT + nm(tech.LI_CONTACT_END)

    # one contact alone leaves li1 at its minimum area
    short = LI_LENGTH - (high - low)
    if short > 0:
        low -= floor_grid((short + STEP) // 2)
        high += floor_grid((short + STEP) // 2)
    return low, high


def _mcon_span(width):
    low, high = _li_span(width)
    starts = contact_run(high - low, MCON, nm(tech.MCON_PITCH), 0)
    return low + starts[0], low + starts[-1] + MCON


def _contact_column(canvas, xc, width, metal=True):
    for y in contact_run(width, CONTACT, nm(tech.CONTACT_PITCH), nm(tech.DIFF_CONTACT_ENCLOSURE)):
        canvas.rect(tech.LICON, xc - CONTACT // 2, y, xc + CONTACT // 2, y + CONTACT)
    if metal:
        _li_and_mcon(canvas, xc, width, nm(tech.DIFF_CONTACT_ENCLOSURE))
    else:
        low, high = _li_span(width)
        canvas.rect(tech.LI1, xc - CONTACT // 2, low, xc + CONTACT // 2, high)


def _li_and_mcon(canvas, xc, width, end):
    low, high = _li_span(width, end)
    canvas.rect(tech.LI1, xc - CONTACT // 2, low, xc + CONTACT // 2, high)
    mcons = contact_run(high - low, MCON, nm(tech.MCON_PITCH), 0)
    for y in mcons:
        canvas.rect(tech.MCON, xc - MCON // 2, low + y, xc + MCON // 2, low + y + MCON)
    canvas.rect(tech.MET1, xc - nm(tech.STRIP_WIDTH) // 2, low + mcons[0] - nm(tech.MET1_MCON_END),
                xc + nm(tech.STRIP_WIDTH) // 2, low + mcons[-1] + MCON + nm(tech.MET1_MCON_END))
