import klayout.db as db

from . import tech
from .shapes import Canvas, contact_run, nm

END = nm(tech.TAP_CONTACT_END)


def guard_ring(layout, name, box, kind, width=tech.TAP_WIDTH):
    if kind not in ("p", "n"):
        raise ValueError(f"guard ring kind must be 'p' or 'n', not {kind!r}")
    if width < tech.TAP_WIDTH - 1e-9:
        raise ValueError(f"guard ring width {width} um is under {tech.TAP_WIDTH} um")
    canvas = Canvas(layout, name)
    ring = nm(width)
    inner = db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))
    outer = inner.enlarged(ring, ring)
    sides = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }

    # tap, li1 and met1 on the same four sides
    for side, strip in sides.items():
        for pair in (tech.TAP, tech.LI1, tech.MET1):
            canvas.rect(pair, strip.left, strip.bottom, strip.right, strip.top)
        canvas.pin("ring", "met1", strip)
        along_x = side in ("bottom", "top")
        length = strip.width() if along_x else strip.height()
        centre = strip.center().y if along_x else strip.center().x
        for pair, size, pitch in ((tech.LICON, tech.CONTACT, tech.CONTACT_PITCH),
                                  (tech.MCON, tech.MCON_SIZE, tech.MCON_PITCH)):
            size = nm(size)
            for start in contact_run(length, size, nm(pitch), END):
                if along_x:
                    x0, y0 = strip.left + start, centre - size // 2
                else:
                    x0, y0 = centre - size // 2, strip.bottom + start
                canvas.rect(pair, x0, y0, x0 + size, y0 + size)

    # implant ring, then the well and the marker filled over the inside
    implant = nm(tech.IMPLANT_ENCLOSURE)
    pair = tech.PSDM if kind == "p" else tech.NSDM
    grown = outer.enlarged(implant, implant)
    shrunk = inner.enlarged(-implant, -implant)
    canvas.rect(pair, grown.left, grown.bottom, grown.right, shrunk.bottom)
    canvas.rect(pair, grown.left, shrunk.top, grown.right, grown.top)
    canvas.rect(pair, grown.left, shrunk.bottom, shrunk.left, shrunk.top)
    canvas.rect(pair, shrunk.right, shrunk.bottom, grown.right, shrunk.top)
    if kind == "n":
        well = outer.enlarged(nm(tech.NWELL_ENCLOSURE), nm(tech.NWELL_ENCLOSURE))
        canvas.rect(tech.NWELL, well.left, well.bottom, well.right, well.top)
        marker = well
    else:
        marker = outer.enlarged(nm(tech.HVI_ENCLOSURE), nm(tech.HVI_ENCLOSURE))
    canvas.rect(tech.HVI, marker.left, marker.bottom, marker.right, marker.top)
    return canvas.block(inner=inner)
