import math

import klayout.db as db

from .. import draw, tech
from ..pcell import Checked
from ..primitives import Stack

LIBRARY = "STAVE"


def place(cell, pcell, params, x, y):
    """An instance of a STAVE PCell variant in cell, at x, y in um."""
    variant = cell.layout().create_cell(pcell, LIBRARY, params)
    if variant is None:
        raise RuntimeError(f"library {LIBRARY} has no PCell {pcell}")
    cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(db.DVector(x, y))))


def describe(values):
    """A short English list of whole numbers: '1 to 16', '1, 2, 4, 6 and 8'."""
    values = list(values)
    if values == list(range(values[0], values[-1] + 1)) and len(values) > 2:
        return f"{values[0]} to {values[-1]}"
    if len(values) == 1:
        return str(values[0])
    return ", ".join(str(value) for value in values[:-1]) + f" and {values[-1]}"


class RowCell(Checked):
    """A 3.78 um row cell: taps and rails, wells and implants, one nMOS and one pMOS stack, pins."""

    inputs = ("A",)
    default_w_n = 0.90
    default_w_p = 1.24

    def __init__(self):
        super().__init__()
        self.param("f", self.TypeInt, "Fingers per input", default=1)
        self.param("w_n", self.TypeDouble, "nMOS finger width", default=self.default_w_n, unit="um")
        self.param("w_p", self.TypeDouble, "pMOS finger width", default=self.default_w_p, unit="um")

    def display_text_impl(self):
        return f"{type(self).__name__}(f={self.f})"

    # GEOMETRY
    def stacks(self):
        """The nMOS and pMOS Stack of this cell; a subclass gives the gate order and contact pattern."""
        raise NotImplementedError

    def sites(self):
        return tech.sites_for(len(self.inputs) * self.f)

    def ranges(self):
        """Finger widths that this cell draws, in um, at its f."""
        return {"w_n": (tech.contacted_width_min, tech.width_max["n"]), "w_p": (tech.contacted_width_min, tech.width_max["p"])}

    def fingers(self):
        """The f that this cell draws."""
        return range(1, tech.fingers_max + 1)

    def frame(self):
        allowed = self.fingers()
        if self.f not in allowed:
            raise ValueError(f"f is {self.f}; {type(self).__name__} is drawn for f = {describe(allowed)}")
        for name, (low, high) in self.ranges().items():
            value = getattr(self, name)
            if not low - 1e-9 <= value <= high + 1e-9:
                raise ValueError(f"{name} is {value} um; {type(self).__name__} at f = {self.f} draws {low} to {high} um")
            if abs(tech.snap(value) - value) > 1e-9:
                raise ValueError(f"{name} is {value} um; it must lie on the {tech.grid} um grid")
        n, p = self.stacks()
        self.width = tech.snap(self.sites() * tech.site)
        if max(n.width, p.width) + tech.Act_b > self.width + 1e-9:
            raise ValueError(f"f is {self.f}; {len(n.gate_names)} gates do not fit {self.sites()} sites")
        self.n, self.p = n, p
        self.x0 = tech.snap((self.width - n.width) / 2)
        self.yn = tech.n_bottom
        self.yp = tech.snap(tech.p_top - p.w)
        self.n_top = tech.snap(self.yn + n.w)
        # Poly contacts sit midway in the gap, Cnt.e clear of both Activ rows.
        self.yc = tech.snap((self.n_top + self.yp) / 2)

    def col(self, index):
        return tech.snap(self.x0 + self.n.column(index))

    def gate(self, index):
        left, right = self.n.gate(index)
        return tech.snap(self.x0 + left), tech.snap(self.x0 + right)

    def n_strap(self, index):
        bottom, top = self.n.strap(index)
        return tech.snap(self.yn + bottom), tech.snap(self.yn + top)

    def p_strap(self, index):
        bottom, top = self.p.strap(index)
        return tech.snap(self.yp + bottom), tech.snap(self.yp + top)

    # DRAWING
    def place(self, pcell, params, x, y):
        place(self.cell, pcell, params, x, y)

    def place_stack(self, stack, y, x=None):
        params = {"type": stack.type, "w": stack.w, "l": stack.l, "gates": ",".join(stack.names),
                  "contacts": stack.contacts, "f": stack.f, "ext_bottom": stack.ext_bottom, "ext_top": stack.ext_top}
        self.place("MosStack", params, self.x0 if x is None else x, y)

    def draw_frame(self):
        self.place_stack(self.n, self.yn)
        self.place_stack(self.p, self.yp)
        self.draw_row()

    def draw_row(self):
        """Taps, wells, implants, boundary and rails, around whatever stacks the cell places."""
        self.place("Tap", {"type": "substrate", "width": self.width}, 0, 0)
        self.place("Tap", {"type": "well", "width": self.width}, 0, tech.row_height)
        top = tech.row_height + tech.tap_width / 2 + tech.NW_e
        draw.box(self.cell, tech.NWell, -tech.nwell_overhang, tech.nwell_bottom, self.width + tech.nwell_overhang, top)
        draw.box(self.cell, tech.pSD, -tech.psd_overhang, tech.psd_p_bottom, self.width + tech.psd_overhang, tech.psd_p_top)
        draw.box(self.cell, tech.prBoundary, 0, 0, self.width, tech.row_height)
        self.pin("VSS", 0, -tech.rail_width / 2, self.width, tech.rail_width / 2)
        self.pin("VDD", 0, tech.row_height - tech.rail_width / 2, self.width, tech.row_height + tech.rail_width / 2)

    def m1(self, x1, y1, x2, y2):
        draw.box(self.cell, tech.Metal1, x1, y1, x2, y2)

    def vertical(self, x, y1, y2, width=tech.Cnt_a):
        self.m1(x - width / 2, y1, x + width / 2, y2)

    def pin(self, name, x1, y1, x2, y2, label=True):
        draw.box(self.cell, tech.Metal1, x1, y1, x2, y2)
        draw.box(self.cell, tech.Metal1_pin, x1, y1, x2, y2)
        if label:
            draw.label(self.cell, name, (x1 + x2) / 2, (y1 + y2) / 2)

    def supply_straps(self, n_columns, p_columns):
        """Source columns strapped to the VSS and VDD rails."""
        for index in n_columns:
            self.vertical(self.col(index), 0, self.n_strap(index)[1])
        for index in p_columns:
            self.vertical(self.col(index), self.p_strap(index)[0], tech.row_height)

    def poly(self, x1, x2):
        """A GatPoly bar across the gap at the contact height."""
        half = tech.Cnt_a / 2 + tech.Cnt_d
        draw.box(self.cell, tech.GatPoly, x1, self.yc - half, x2, self.yc + half)

    def input_pad(self, name, x, x1=None):
        """Poly contact at x in the gap, with its Metal1 pin; x1 moves the pin's left edge where a neighbour is close."""
        draw.contact(self.cell, x, self.yc)
        x1 = tech.snap(x - tech.pad_width / 2 if x1 is None else x1)
        x2 = tech.snap(x1 + tech.pad_width)
        y1, y2 = self.pad_span(x1, x2)
        self.pin(name, x1, y1, x2, y2)

    def pad_span(self, x1, x2):
        """Bottom and top of a pad from x1 to x2: M1.b clear of the straps beside it, at most pad_height_max tall."""
        bottom = self.yc - tech.pad_height_max / 2
        top = self.yc + tech.pad_height_max / 2
        half = tech.Cnt_a / 2
        for stack, strap in ((self.n, self.n_strap), (self.p, self.p_strap)):
            for index, slots in enumerate(stack.slots):
                x = self.col(index)
                if not slots or x + half <= x1 - tech.M1_b + 1e-9 or x - half >= x2 + tech.M1_b - 1e-9:
                    continue
                low, high = strap(index)
                if high <= self.yc:
                    bottom = max(bottom, high + tech.M1_b)
                else:
                    top = min(top, low - tech.M1_b)
        bottom, top = tech.snap(bottom), tech.snap(top)
        if bottom > self.yc - half - 1e-9 or top < self.yc + half + 1e-9:
            raise ValueError(f"w_n is {self.w_n} um and w_p is {self.w_p} um; they leave no room for the {type(self).__name__} input pads")
        return bottom, top

    def span(self, low, high, floor, ceiling, size=tech.via_width):
        """Bottom and top of a bar that holds low to high, grown evenly towards size within floor and ceiling."""
        target = max(size, high - low)
        grow = math.floor(round((target - (high - low)) / 2 / tech.grid, 6)) * tech.grid
        bottom = max(floor, min(low - grow, ceiling - target))
        return tech.snap(bottom), tech.snap(min(ceiling, bottom + target))

    def output(self, x, y1, y2, left=None, width=tech.pin_width):
        """A vertical output strap, pin_width wide unless width is given, centred on x unless its left edge is given."""
        x1 = tech.snap(x - width / 2 if left is None else left)
        return x1, y1, tech.snap(x1 + width), y2

    def geometry(self):
        self.frame()

    def draw(self):
        self.draw_frame()
        self.wire()

    def wire(self):
        raise NotImplementedError

    def gap_stacks(self, n_params, p_params):
        """Stacks whose gates meet across the gap between the nMOS and pMOS rows."""
        gap = tech.snap(tech.p_top - self.w_p - (tech.n_bottom + self.w_n))
        n = Stack("n", self.w_n, gates=n_params[0], contacts=n_params[1], f=self.f, ext_top=gap)
        p = Stack("p", self.w_p, gates=p_params[0], contacts=p_params[1], f=self.f)
        return n, p
