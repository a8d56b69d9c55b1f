import math

import klayout.db as db

from . import tech


def layer(layout, spec):
    return layout.layer(*spec)


def box(cell, spec, x1, y1, x2, y2):
    """A rectangle in um, snapped to the grid."""
    x1, x2 = sorted((tech.snap(x1), tech.snap(x2)))
    y1, y2 = sorted((tech.snap(y1), tech.snap(y2)))
    cell.shapes(layer(cell.layout(), spec)).insert(db.DBox(x1, y1, x2, y2))


def label(cell, text, x, y):
    cell.shapes(layer(cell.layout(), tech.Metal1_text)).insert(db.DText(text, db.DTrans(db.DVector(tech.snap(x), tech.snap(y)))))


def contact_slots(bottom, top):
    """Centres of the contacts that fit between bottom and top (Activ or GatPoly), Cnt.c and Cnt.b apart."""
    room = top - bottom - 2 * tech.Cnt_c
    if room < tech.Cnt_a - 1e-9:
        return []
    pitch = tech.Cnt_a + tech.Cnt_b
    count = int((room - tech.Cnt_a) / pitch + 1e-6) + 1
    # The spare room is split on the grid, rounding down, so the pitch stays exact.
    spare = room - tech.Cnt_a - (count - 1) * pitch
    first = bottom + tech.Cnt_c + tech.Cnt_a / 2 + math.floor(round(spare / 2 / tech.grid, 6)) * tech.grid
    return [tech.snap(first + index * pitch) for index in range(count)]


def contact(cell, x, y):
    half = tech.Cnt_a / 2
    box(cell, tech.Cont, x - half, y - half, x + half, y + half)
