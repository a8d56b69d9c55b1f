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
        straps = [self.output(self.col(index), self.n_strap(index)[0], self.p_strap(index)[1]) for index in drains]
        for strap in straps[1:]:
            self.m1(*strap)
        if len(drains) > 1:
            half = tech.Cnt_a / 2
            self.m1(straps[0][0], self.yc - half, straps[-1][2], self.yc + half)
        self.pin("Y", *straps[0])

        # A: every gate on one poly bar, contacted over the first source column
        self.poly(self.col(0) - 0.15, self.gate(len(self.n.gate_names) - 1)[1])
        self.input_pad("A", self.col(0))
