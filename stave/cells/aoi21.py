from .. import tech
from .row import RowCell

# Gate order along the strip, left to right.
GATES = ["B", "A1", "A2"]


class Aoi21(RowCell):
    """Y = !((A1 & A2) | B). nMOS: VSS B Y A1 x A2 VSS. pMOS: Y B n A1 VDD A2 n."""

    inputs = ("A1", "A2", "B")

    def stacks(self):
        if self.f != 1:
            raise ValueError(f"f is {self.f}; Aoi21 is drawn for f = 1 only")
        names = ",".join(GATES)
        return self.gap_stacks((names, "ccsc"), (names, "cutc"))

    def wire(self):
        half = tech.Cnt_a / 2
        self.supply_straps([0, 3], [2])

        # n: pMOS columns 1 and 3, joined under the VDD contact of column 2
        n_bar = self.p_strap(1)[0]
        self.m1(self.col(1) - half, n_bar, self.col(3) + half, n_bar + tech.Cnt_a)

        # Y: nMOS column 1 up through the gap, then across to pMOS column 0 under the n contacts
        jog = self.p_strap(0)[0]
        self.m1(self.col(0) - half, jog, self.col(1) + half, jog + tech.Cnt_a)
        self.pin("Y", self.col(1) - half, self.n_strap(1)[0], self.col(1) + half, jog + tech.Cnt_a)

        # gate 0 contacted over column 0, gate 1 just right of its own edge, gate 2 over column 3
        self.poly(self.col(0) - 0.15, self.gate(0)[1])
        self.input_pad(GATES[0], self.col(0))
        left = self.gate(1)[0]
        self.poly(left, left + 0.30)
        self.input_pad(GATES[1], left + 0.15, left + 0.07, left + 0.37)
        self.poly(self.gate(2)[0], self.col(3) + 0.15)
        self.input_pad(GATES[2], self.col(3))
