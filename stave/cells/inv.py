from .. import tech
from .row import RowCell


class Inv(RowCell):
    """Y = !A. Sources on the even columns, Y on the odd ones."""

    inputs = ("A",)

    def stacks(self):
        return self.gap_stacks(("A", ""), ("A", ""))

    def wire(self):
        columns = range(len(self.n.slots))
        sources = [index for index in columns if index % 2 == 0]
        drains = [index for index in columns if index % 2 == 1]
        self.supply_straps(sources, sources)

        # Y: one strap per drain column, joined across the gap
        straps = [self.drain_strap(index, columns[-1]) for index in drains]
        for strap in straps[1:]:
            self.m1(*strap)
        if self.f > 1:
            # The arm reaches over the last source column, as the A pad does over the first.
            x1 = straps[0][0]
            x2 = straps[-1][2] if drains[-1] == columns[-1] else tech.snap(self.col(columns[-1]) + tech.pad_width / 2)
            half = tech.Cnt_a / 2
            y1, y2 = self.span(self.yc - half, self.yc + half, *self.pad_span(x1, x2))
            self.m1(x1, y1, x2, y2)
        self.pin("Y", *straps[0])

        # A: every gate on one poly bar, contacted over the first source column
        self.poly(self.col(0) - 0.15, self.gate(len(self.n.gate_names) - 1)[1])
        self.input_pad("A", self.col(0))

    def drain_strap(self, index, last):
        """A drain strap of Y; past f = 1 it widens away from the A pad, or from the cell's side on the last column."""
        x = self.col(index)
        if self.f == 1:
            return self.output(x, self.n_strap(index)[0], self.p_strap(index)[1])
        # The fixed edge stays where a pin_width strap has it; the other keeps M1_e from the next supply strap.
        width = min(tech.via_width, tech.contacted_pitch - tech.Cnt_a / 2 + tech.pin_width / 2 - tech.M1_e)
        left = x - tech.pin_width / 2 if index < last else x + tech.pin_width / 2 - width
        return self.output(x, self.n_strap(index)[0], self.p_strap(index)[1], left=left, width=width)
