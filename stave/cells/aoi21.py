from .. import tech
from .row import RowCell

# Gate order along the strip, left to right.
GATES = ["B", "A1", "A2"]


class Aoi21(RowCell):
    """Y = !((A1 & A2) | B). nMOS: VSS B Y A1 x A2 VSS. pMOS: Y B n A1 VDD A2 n."""

    inputs = ("A1", "A2", "B")

    def fingers(self):
        return [1]

    def ranges(self):
        # The pMOS inner node passes under the VDD contact, and Y under the inner node, so the pMOS needs three contact rows.
        ranges = super().ranges()
        ranges["w_p"] = (tech.three_rows_width, ranges["w_p"][1])
        return ranges

    def stacks(self):
        names = ",".join(GATES)
        return self.gap_stacks((names, "ccsc"), (names, "cutc"))

    def wire(self):
        half = tech.Cnt_a / 2
        self.supply_straps([0, 3], [2])

        # n: pMOS columns 1 and 3, joined under the VDD contact of column 2
        n_bar = self.p_strap(1)[0]
        self.m1(self.col(1) - half, n_bar, self.col(3) + half, n_bar + tech.Cnt_a)

        # A1 is contacted as far right as Gat.b to the A2 gate allows, and Y stands M1.b left of its pad.
        # Y takes via_width where the B pad, moved left, still holds its contact by M1.c1.
        contact = tech.snap(self.gate(2)[0] - tech.Gat_b - tech.Cnt_a / 2 - tech.Cnt_d)
        pad = tech.snap(contact - tech.Cnt_a / 2)
        b_right = self.col(0) + tech.Cnt_a / 2 + tech.M1_c1
        y_width = tech.snap(min(tech.via_width, pad - tech.M1_b - (b_right + tech.M1_b)))
        y_left = tech.snap(pad - tech.M1_b - y_width)

        # Y: nMOS column 1 up through the gap, then across to a widened pMOS column 0 under the n contacts
        jog = self.p_strap(0)[0]
        self.m1(self.col(0) - half, jog, self.col(1) + half, jog + tech.Cnt_a)
        self.pin("Y", *self.output(self.col(1), self.n_strap(1)[0], jog + tech.Cnt_a, left=y_left, width=y_width))
        self.m1(self.col(0) - tech.via_width / 2, jog, self.col(0) + tech.via_width / 2, self.p_strap(0)[1])

        # B contacted over column 0, A1 between Y and A2, A2 over column 3
        self.poly(self.col(0) - 0.15, self.gate(0)[1])
        self.input_pad(GATES[0], self.col(0), min(self.col(0) - tech.pad_width / 2, y_left - tech.M1_b - tech.pad_width))
        self.poly(self.gate(1)[0], contact + tech.Cnt_a / 2 + tech.Cnt_d)
        self.input_pad(GATES[1], contact, pad)
        self.poly(self.gate(2)[0], self.col(3) + 0.15)
        self.input_pad(GATES[2], self.col(3))
