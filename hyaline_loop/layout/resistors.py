import string

import klayout.db as db

from . import tech
from .devices import MCON, STRIP, VIA, VIA_PAD_HEIGHT, VIA_PAD_WIDTH
from .devices import ROW_END as TRACK_END
from .devices import ROW_HEIGHT as TRACK
from .devices import ROW_PITCH as TRACK_PITCH
from .shapes import Canvas, contact_run, nm

WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# magic takes the body as 0.16 um shorter than l and wants 0.35 um of it, so the kit
# generator's own 0.50 um cell fails magic's drc; 0.51 um is the shortest that passes
LENGTH_MIN = 0.51

# gds layers of the 2 kohm/sq poly resistor
URPM = (79, 20)
POLYRES = (66, 13)

# head geometry as magic's generator draws res_xhigh_po: 0.19 x 2.0 um licon slots
# 0.52 um apart, 0.08 um of poly round them and li1 0.08 um past their inner end
SLOT_WIDTH = nm(0.19)
SLOT_LENGTH = nm(2.0)
SLOT_SPACE = nm(0.52)
SLOT_END = nm(0.08)
HEAD = SLOT_END + SLOT_LENGTH
LI_HEAD = HEAD + nm(tech.LI_CONTACT_END)
NPC_GROW = nm(0.095)
PSDM_GROW = nm(0.11)
URPM_GROW = nm(0.20)
URPM_WIDTH = nm(1.27)

# magic and the klayout deck pass precision resistors 0.21 um apart, but poly.9 of the
# rule book keeps poly resistors 0.48 um from any poly, and the kit's generator obeys it
UNIT_SPACE = nm(0.48)

MCON_PITCH = nm(tech.MCON_PITCH)

# res_xhigh_po in combined/continuous/models_resistors.spice at tt: two heads of
# 188.2 / (weff + 1.41) and a body of rs * (l - 0.0592) / weff, where weff = w - 0.056 less
# 0.0672 times the width under 0.69 um for crowding, and rs = 2000 in parameters_res_nom.spice
SHEET = 2000.0
HEAD_OHMS = 188.2
HEAD_WIDTH = 1.41
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
CROWDING = 0.0672
CROWDING_WIDTH = 0.69


def unit_ohms(w, length):
    _check(w, length)
    width = w - WIDTH_LOSS - CROWDING * max(CROWDING_WIDTH - w, 0.0)
    return 2 * HEAD_OHMS / (width + HEAD_WIDTH) + SHEET * (length - LENGTH_LOSS) / width


def resistor_array(layout, name, w, length, order, dummies=1):
    _check(w, length)
    if not order:
        raise ValueError("a resistor array needs at least one unit")
    if any(letter not in string.ascii_uppercase for letter in order):
        raise ValueError(f"order {order!r} may hold only the letters A to Z")
    letters = sorted(set(order))
    missing = [letter for letter in string.ascii_uppercase[:len(letters)] if letter not in letters]
    if missing:
        raise ValueError(f"order {order!r} has no unit of {', '.join(missing)}")
    if dummies < 0:
        raise ValueError("the number of dummies cannot be negative")

    canvas = Canvas(layout, name)
    width = nm(w)
    pitch = width + UNIT_SPACE
    body = nm(length)
    height = body + 2 * HEAD
    units = "-" * dummies + order + "-" * dummies
    top = height + URPM_GROW
    bottom = -URPM_GROW

    # strips, slots, li1, mcon and met1 in both heads
    heads = {}
    for index in range(len(units)):
        x0 = index * pitch
        canvas.rect(tech.POLY, x0, 0, x0 + width, height)
        canvas.rect(POLYRES, x0, HEAD, x0 + width, HEAD + body)
        for end, y0 in (("bottom", 0), ("top", height - LI_HEAD)):
            slot = SLOT_END if end == "bottom" else LI_HEAD - HEAD
            for sx in contact_run(width, SLOT_WIDTH, SLOT_WIDTH + SLOT_SPACE, SLOT_END):
                canvas.rect(tech.LICON, x0 + sx, y0 + slot, x0 + sx + SLOT_WIDTH, y0 + slot + SLOT_LENGTH)
            canvas.rect(tech.LI1, x0, y0, x0 + width, y0 + LI_HEAD)
            columns = contact_run(width, MCON, MCON_PITCH, nm(tech.MET1_MCON_SIDE))
            rows = contact_run(LI_HEAD, MCON, MCON_PITCH, 0)
            for mx in columns:
                for my in rows:
                    canvas.rect(tech.MCON, x0 + mx, y0 + my, x0 + mx + MCON, y0 + my + MCON)
            heads[index, end] = canvas.rect(
                tech.MET1, x0 + columns[0] - nm(tech.MET1_MCON_SIDE), y0 + rows[0] - nm(tech.MET1_MCON_END),
                x0 + columns[-1] + MCON + nm(tech.MET1_MCON_SIDE), y0 + rows[-1] + MCON + nm(tech.MET1_MCON_END))

    # series chains, turning at the far head of each unit
    straps = {"top": [], "bottom": []}
    for letter in letters:
        chain = [index for index, unit in enumerate(units) if unit == letter]
        ends = ["top" if step % 2 == 0 else "bottom" for step in range(len(chain))]
        _pin(canvas, f"{letter}1", heads[chain[0], "bottom"], bottom, top, "bottom")
        _pin(canvas, f"{letter}2", heads[chain[-1], ends[-1]], bottom, top, ends[-1])
        for left, right, end in zip(chain, chain[1:], ends):
            straps[end].append([left, right])

    # dummies: met1 over each body joins its heads, one met2 track joins them all
    sides = list(range(dummies)) + list(range(len(units) - dummies, len(units)))
    for index in sides:
        xc = index * pitch + width // 2
        box = canvas.rect(tech.MET1, xc - STRIP // 2, bottom, xc + STRIP // 2, top)
        canvas.pin("dummy", "met1", box, "both")
    if sides:
        straps["bottom"].append(sides)

    for end, found in straps.items():
        _straps(canvas, end, sorted(found), heads)

    # implants and marker over the whole row
    row = db.Box(0, 0, (len(units) - 1) * pitch + width, height)
    for pair, grow in ((tech.NPC, NPC_GROW), (tech.PSDM, PSDM_GROW), (URPM, URPM_GROW)):
        box = row.enlarged(grow, grow)
        short = max(0, URPM_WIDTH - box.width()) if pair == URPM else 0
        canvas.rect(pair, box.left - short // 2, box.bottom, box.right + short - short // 2, box.top)

    canvas.move(-canvas.cell.bbox().left, -canvas.cell.bbox().bottom)
    return canvas.block()


def _check(w, length):
    if not any(abs(w - allowed) < 1e-6 for allowed in WIDTHS):
        raise ValueError(f"res_xhigh_po comes in widths {', '.join(f'{allowed:g}' for allowed in WIDTHS)} um, "
                         f"not {w:g}")
    if length < LENGTH_MIN - 1e-9:
        raise ValueError(f"resistor length {length:g} um is under {LENGTH_MIN:g} um")


def _pin(canvas, name, head, bottom, top, end):
    xc = head.center().x
    if end == "top":
        box = canvas.rect(tech.MET1, xc - STRIP // 2, head.bottom, xc + STRIP // 2, top)
    else:
        box = canvas.rect(tech.MET1, xc - STRIP // 2, bottom, xc + STRIP // 2, head.top)
    canvas.pin(name, "met1", box, end)


def _straps(canvas, end, found, heads):
    # neighbours join in met1; a strap over other units takes a met2 track in the head
    tracks = []
    for units in found:
        one, other = heads[units[0], end], heads[units[-1], end]
        if units == [units[0], units[0] + 1]:
            canvas.rect(tech.MET1, one.left, one.bottom, other.right, one.top)
            continue
        track = next((number for number, last in enumerate(tracks) if last < units[0]), len(tracks))
        if track == len(tracks):
            tracks.append(None)
        tracks[track] = units[-1]
        reach = VIA_PAD_HEIGHT + track * TRACK_PITCH
        if reach > one.height():
            raise ValueError(f"the straps at the {end} of the array need {track + 1} met2 tracks, "
                             f"and a head holds {track}")
        yc = one.bottom + reach - VIA_PAD_HEIGHT // 2 if end == "bottom" else one.top - reach + VIA_PAD_HEIGHT // 2
        canvas.rect(tech.MET2, one.center().x - VIA // 2 - TRACK_END, yc - TRACK // 2,
                    other.center().x + VIA // 2 + TRACK_END, yc + TRACK // 2)
        for index in units:
            xc = heads[index, end].center().x
            canvas.centred(tech.VIA1, xc, yc, VIA)
            canvas.centred(tech.MET1, xc, yc, VIA_PAD_WIDTH, VIA_PAD_HEIGHT)
