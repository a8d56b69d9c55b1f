from .. import draw, tech
from ..pcell import Checked

TIERS = "csudtb"   # contacted: all, shared (none), all but lowest, all but highest, top only, bottom only


class Stack:
    """Geometry of one diffusion row, in um, from the left Activ edge and the Activ bottom."""

    def __init__(self, type="n", w=0.5, l=tech.gate_length, gates="A", contacts="", f=1,
                 ext_bottom=tech.Gat_c, ext_top=tech.Gat_c):
        self.type, self.w, self.l, self.f = type, w, l, f
        self.names = [name.strip() for name in gates.split(",")]
        self.contacts = contacts
        self.ext_bottom, self.ext_top = ext_bottom, ext_top
        self.check()

        # A lone gate grows towards the middle of the row until it meets Gat.e.
        short = tech.snap_up(tech.Gat_e / l - w - ext_bottom - ext_top)
        if short > 0:
            if type == "n":
                self.ext_top = tech.snap(ext_top + short)
            else:
                self.ext_bottom = tech.snap(ext_bottom + short)
        self.gate_names = [name for name in self.names for _ in range(f)]
        self.pitch = tech.snap(l + 2 * tech.Cnt_f + tech.Cnt_a)
        self.edge = tech.Cnt_a / 2 + tech.Cnt_c
        self.width = tech.snap(len(self.gate_names) * self.pitch + 2 * self.edge)
        self.pattern = contacts or "c" * (len(self.gate_names) + 1)
        slots = draw.contact_slots(0, w)
        self.slots = [self._tier(char, slots) for char in self.pattern]

    def check(self):
        if self.type not in ("n", "p"):
            raise ValueError(f"type is {self.type!r}; it must be 'n' or 'p'")
        if not isinstance(self.f, int) or not 1 <= self.f <= tech.fingers_max:
            raise ValueError(f"f is {self.f}; it must be a whole number from 1 to {tech.fingers_max}")
        low, high = tech.contacted_width_min, tech.width_max[self.type]
        if not low - 1e-9 <= self.w <= high + 1e-9:
            raise ValueError(f"w is {self.w} um; a contacted {self.type}MOS finger must be {low} to {high} um in the row")
        if abs(tech.snap(self.w) - self.w) > 1e-9:
            raise ValueError(f"w is {self.w} um; it must lie on the {tech.grid} um grid")
        if not tech.Gat_a - 1e-9 <= self.l <= 1.0 + 1e-9 or abs(tech.snap(self.l) - self.l) > 1e-9:
            raise ValueError(f"l is {self.l} um; it must be {tech.Gat_a} to 1.0 um on the {tech.grid} um grid")
        if not self.names or any(not name for name in self.names):
            raise ValueError(f"gates is {','.join(self.names)!r}; it must name each input once, comma separated")
        columns = len(self.names) * self.f + 1
        if self.contacts and (len(self.contacts) != columns or set(self.contacts) - set(TIERS)):
            raise ValueError(f"contacts is {self.contacts!r}; it must give {columns} of the letters {TIERS}, one per diffusion column")
        for name, value in (("ext_bottom", self.ext_bottom), ("ext_top", self.ext_top)):
            if not tech.Gat_c - 1e-9 <= value <= tech.ext_max + 1e-9:
                raise ValueError(f"{name} is {value} um; the gate must pass the Activ by {tech.Gat_c} (Gat.c) to {tech.ext_max} um")

    def _tier(self, char, slots):
        chosen = {"c": slots, "s": [], "u": slots[1:], "d": slots[:-1], "t": slots[-1:], "b": slots[:1]}[char]
        if char != "s" and not chosen:
            raise ValueError(f"contacts is {self.contacts!r}; {char!r} needs two contact rows, so w must be at least "
                             f"{tech.two_rows_width} um (w is {self.w} um)")
        return chosen

    def grows_up(self, index):
        """Which way a strap short of M1.d grows: away from a split column's free end, else towards the gap."""
        char = self.pattern[index]
        if char in "tu":
            return True
        if char in "bd":
            return False
        return self.type == "n"

    def column(self, index):
        return tech.snap(self.edge + index * self.pitch)

    def gate(self, index):
        """Left and right edge of gate index."""
        left = tech.snap(self.column(index) + tech.Cnt_a / 2 + tech.Cnt_f)
        return left, tech.snap(left + self.l)

    def gate_centre(self, index):
        return sum(self.gate(index)) / 2

    def strap(self, index):
        """Bottom and top of the Metal1 strap over the contacts of a column, or None."""
        slots = self.slots[index]
        if not slots:
            return None
        half = tech.Cnt_a / 2 + tech.M1_c1
        bottom, top = tech.snap(min(slots) - half), tech.snap(max(slots) + half)
        short = tech.snap_up(tech.M1_d / tech.Cnt_a - (top - bottom))
        if short > 0:
            if self.grows_up(index):
                top = tech.snap(top + short)
            else:
                bottom = tech.snap(bottom - short)
        return bottom, top


def draw_stack(cell, stack, x0=0.0, y0=0.0):
    """Activ, gates, contacts and Metal1 straps, with pSD and NWell around a pMOS."""
    draw.box(cell, tech.Activ, x0, y0, x0 + stack.width, y0 + stack.w)
    for index in range(len(stack.gate_names)):
        left, right = stack.gate(index)
        draw.box(cell, tech.GatPoly, x0 + left, y0 - stack.ext_bottom, x0 + right, y0 + stack.w + stack.ext_top)
    half = tech.Cnt_a / 2
    for index, slots in enumerate(stack.slots):
        x = x0 + stack.column(index)
        for y in slots:
            draw.contact(cell, x, y0 + y)
        if slots:
            bottom, top = stack.strap(index)
            draw.box(cell, tech.Metal1, x - half, y0 + bottom, x + half, y0 + top)
    if stack.type == "p":
        draw.box(cell, tech.pSD, x0 - tech.pSD_c, y0 - tech.pSD_j, x0 + stack.width + tech.pSD_c, y0 + stack.w + tech.pSD_i)
        draw.box(cell, tech.NWell, x0 - tech.NW_c, y0 - tech.NW_c, x0 + stack.width + tech.NW_c, y0 + stack.w + tech.NW_c)


class MosStack(Checked):
    """One row of sg13_lv_nmos or sg13_lv_pmos gates with contacted or shared diffusion between them."""

    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Device type (n or p)", default="n", choices=[["nMOS", "n"], ["pMOS", "p"]])
        self.param("w", self.TypeDouble, "Finger width", default=0.90, unit="um")
        self.param("l", self.TypeDouble, "Gate length", default=tech.gate_length, unit="um")
        self.param("gates", self.TypeString, "Gate names, comma separated", default="A")
        self.param("contacts", self.TypeString, "Contacts per column (c s u d t b)", default="")
        self.param("f", self.TypeInt, "Fingers per gate", default=1)
        self.param("ext_bottom", self.TypeDouble, "Gate past Activ, bottom", default=tech.Gat_c, unit="um")
        self.param("ext_top", self.TypeDouble, "Gate past Activ, top", default=tech.Gat_c, unit="um")

    def display_text_impl(self):
        return f"MosStack({self.type} w={self.w} f={self.f} {self.gates})"

    def geometry(self):
        return Stack(self.type, self.w, self.l, self.gates, self.contacts, self.f, self.ext_bottom, self.ext_top)

    def draw(self):
        draw_stack(self.cell, self.geometry())
