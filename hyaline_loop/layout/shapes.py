from dataclasses import dataclass, field

import klayout.db as db

from . import tech

STEP = round(tech.GRID / tech.DBU)


def nm(value):
    return int(round(value / tech.GRID)) * STEP


def floor_grid(value):
    return (int(value) // STEP) * STEP


def um(box):
    return db.DBox(box.left * tech.DBU, box.bottom * tech.DBU,
                   box.right * tech.DBU, box.top * tech.DBU)


@dataclass
class Pin:
    layer: str
    box: db.DBox
    reach: str = ""


@dataclass
class Block:
    cell: db.Cell
    bbox: db.DBox
    pins: dict = field(default_factory=dict)
    inner: db.DBox = None
    finger_width: float = 0.0
    length: float = 0.0


class Canvas:
    def __init__(self, layout, name):
        if abs(layout.dbu - tech.DBU) > 1e-9:
            raise ValueError(f"layout database unit must be {tech.DBU} um")
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = {}

    def rect(self, pair, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layout.layer(*pair)).insert(box)
        return box

    def centred(self, pair, x, y, width, height=None):
        height = width if height is None else height
        return self.rect(pair, x - width // 2, y - height // 2,
                         x - width // 2 + width, y - height // 2 + height)

    def pin(self, name, layer, box, reach=""):
        self.pins.setdefault(name, []).append((layer, box, reach))

    def move(self, dx, dy):
        shift = db.Trans(dx, dy)
        self.cell.transform(shift)
        self.pins = {name: [(layer, box.transformed(shift), reach) for layer, box, reach in boxes]
                     for name, boxes in self.pins.items()}

    def block(self, bbox=None, inner=None):
        bbox = self.cell.bbox() if bbox is None else bbox
        pins = {name: [Pin(layer, um(box), reach) for layer, box, reach in boxes]
                for name, boxes in self.pins.items()}
        return Block(self.cell, um(bbox), pins, None if inner is None else um(inner))


def contact_run(length, size, pitch, end):
    count = max(1, (length - 2 * end + pitch - size) // pitch)
    span = count * pitch - (pitch - size)
    start = floor_grid((length - span) // 2)
    return [start + i * pitch for i in range(count)]
