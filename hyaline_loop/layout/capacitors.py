import math

import klayout.db as db

from . import tech
from .shapes import Canvas, contact_run, nm

VIA = nm(tech.VIA3_SIZE)
VIA_PITCH = nm(tech.VIA3_SIZE + tech.VIA3_SPACE)
TAB = nm(1.0)


def mim(layout, name, w, l, units, columns=None):
    if min(w, l) < tech.CAPM_WIDTH - 1e-9:
        raise ValueError(f"mim unit sides must be at least {tech.CAPM_WIDTH} um")
    if max(w, l) > tech.CAPM_LENGTH_MAX + 1e-9:
        raise ValueError(f"mim unit sides must be at most {tech.CAPM_LENGTH_MAX:g} um")
    if units < 1:
        raise ValueError("a mim capacitor needs at least one unit")
    columns = columns or math.ceil(math.sqrt(units))
    canvas = Canvas(layout, name)
    width, height = nm(w), nm(l)
    space = nm(tech.CAPM_SPACE)

    # units under one top plate, since short met4 straps between plates break met4.5a
    plates = []
    margin = nm(tech.CAPM_VIA3_ENCLOSURE)
    for index in range(units):
        row, column = divmod(index, columns)
        x0, y0 = column * (width + space), row * (height + space)
        plates.append(canvas.rect(tech.CAPM, x0, y0, x0 + width, y0 + height))
        for vx in contact_run(width, VIA, VIA_PITCH, margin):
            for vy in contact_run(height, VIA, VIA_PITCH, margin):
                canvas.rect(tech.VIA3, x0 + vx, y0 + vy, x0 + vx + VIA, y0 + vy + VIA)
    array = db.Box()
    for plate in plates:
        array += plate
    inset = nm(tech.CAPM_MET4_INSET)
    top_plate = canvas.rect(tech.MET4, array.left + inset, array.bottom + inset,
                            array.right - inset, array.top - inset)

    # bottom plate with a tab below, top plate tab above beyond the met3 keep-out
    enclosure = nm(tech.CAPM_MET3_ENCLOSURE)
    plate = array.enlarged(enclosure, enclosure)
    canvas.rect(tech.MET3, plate.left, plate.bottom - TAB, plate.right, plate.top)
    bottom_tab = db.Box(plate.left, plate.bottom - TAB, plate.right, plate.bottom)
    canvas.pin("bottom", "met3", bottom_tab, "bottom")
    tab_low = array.top + nm(tech.CAPM_MET3_SPACE) + nm(0.06)
    top_tab = canvas.rect(tech.MET4, plate.left, tab_low, plate.right, tab_low + TAB)
    strap = min(nm(2.0), top_plate.width())
    for column in range(min(columns, units)):
        xc = plates[column].center().x
        canvas.rect(tech.MET4, xc - strap // 2, top_plate.top, xc + strap // 2, tab_low)
    canvas.pin("top", "met4", top_tab, "top")
    canvas.move(-canvas.cell.bbox().left, -canvas.cell.bbox().bottom)
    return canvas.block()
