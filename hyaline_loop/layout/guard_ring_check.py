import os
import sys

import klayout.db as db

from . import tech


def _region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _contacted_on_four_sides(ring, hole, licon):
    outer, inner = ring.bbox(), hole.bbox()
    sides = [
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
        db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        db.Box(inner.left, inner.top, inner.right, outer.top),
    ]
    body = db.Region(ring)
    return all(not (licon & (body & db.Region(side))).is_empty() for side in sides)


def check(path, cell_name):
    if not os.path.isfile(path):
        return False, f"{path}: no such GDS file"
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        reason = " ".join(str(error).split())
        return False, f"{path}: cannot read GDS ({reason})"
    cell = layout.cell(cell_name)
    if cell is None:
        return False, f"{path}: no cell {cell_name}"

    gates = (_region(layout, cell, tech.DIFF) & _region(layout, cell, tech.POLY)).merged()
    tap = _region(layout, cell, tech.TAP).merged()
    licon = _region(layout, cell, tech.LICON)

    # a ring is a tap polygon with a hole and contacts on all four sides
    holes = db.Region()
    rings = 0
    for polygon in tap.each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if _contacted_on_four_sides(polygon, hole, licon):
                holes.insert(hole)
                rings += 1
    if rings == 0:
        return False, f"{cell_name}: no closed tap ring with contacts on all four sides"

    total = gates.count()
    stray = gates.not_inside(holes).count()
    if stray:
        return False, (f"{cell_name}: {stray} of {total} transistors lie outside every closed "
                       f"tap ring")
    return True, f"{cell_name}: all {total} transistors inside a closed tap ring ({rings} found)"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m hyaline_loop.layout.guard_ring_check GDS CELL")
        return 2
    passed, message = check(*argv)
    print(f"guard ring check {'passed' if passed else 'failed'}: {message}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
