import klayout.db as db

from . import tech
from .shapes import nm, um

CUT_SIZE = {"li1": tech.MCON_SIZE, "met1": tech.VIA1_SIZE, "met2": tech.VIA2_SIZE,
            "met3": tech.VIA3_SIZE}

# square landing pads that meet enclosure and minimum area on both sides of each cut
PAD_BELOW = {"li1": 0.33, "met1": 0.32, "met2": 0.37, "met3": 0.50}
PAD_ABOVE = {"li1": 0.29, "met1": 0.32, "met2": 0.50, "met3": 0.50}


def _insert(cell, pair, box):
    cell.shapes(cell.layout().layer(*pair)).insert(box)


def wire(cell, layer, points, width):
    half = nm(width / 2)
    pair = tech.METALS[layer]
    boxes = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        x0, y0, x1, y1 = nm(x0), nm(y0), nm(x1), nm(y1)
        if x0 != x1 and y0 != y1:
            raise ValueError("wire segments must be horizontal or vertical")
        box = db.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
        _insert(cell, pair, box)
        boxes.append(um(box))
    return boxes


def via_stack(cell, x, y, bottom, top):
    low, high = tech.STACK.index(bottom), tech.STACK.index(top)
    if low > high:
        low, high = high, low
    x, y = nm(x), nm(y)
    pads = {}
    for index in range(low, high):
        lower, upper = tech.STACK[index], tech.STACK[index + 1]
        half = nm(CUT_SIZE[lower] / 2)
        _insert(cell, tech.CUTS[lower], db.Box(x - half, y - half, x + half, y + half))
        pads[lower] = max(pads.get(lower, 0), PAD_BELOW[lower])
        pads[upper] = max(pads.get(upper, 0), PAD_ABOVE[lower])
    boxes = {}
    for layer, size in pads.items():
        half = nm(size / 2)
        box = db.Box(x - half, y - half, x + half, y + half)
        _insert(cell, tech.METALS[layer], box)
        boxes[layer] = um(box)
    return boxes


def label(cell, layer, box, text):
    number, _ = tech.METALS[layer]
    drawn = db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))
    _insert(cell, tech.METALS[layer], drawn)
    _insert(cell, (number, tech.PIN_DATATYPE), drawn)
    centre = drawn.center()
    for datatype in (tech.LABEL_DATATYPE, tech.PIN_DATATYPE):
        shapes = cell.shapes(cell.layout().layer(number, datatype))
        shapes.insert(db.Text(text, db.Trans(centre.x, centre.y)))
    return um(drawn)
