from .. import tech
from .row import RowCell


# Each Y strap stands between pads a contacted pitch away on either side.
Y_WIDTH = min(tech.via_width, 2 * (tech.contacted_pitch - tech.pad_width / 2 - tech.M1_b))


class Nand2(RowCell):
    """Y = !(A & B). The fingers of each input stand side by side (A..A B..B), so each input has one poly bar."""

    inputs = ("A", "B")
    default_w_p = 1.10

    def fingers(self):
        # An odd f above 1 would put Y across the series-node bar in Metal1.
        return [1] + list(range(2, tech.fingers_max // 2 + 1, 2))

    def ranges(self):
        ranges = super().ranges()
        if self.f == 1:
            return ranges
        # The split columns need a free contact row for the bar of the other net.
        return {name: (tech.two_rows_width, high) for name, (low, high) in ranges.items()}

    def stacks(self):
        f = self.f
        if f == 1:
            return self.gap_stacks(("A,B", "csc"), ("A,B", "ccc"))
        # nMOS: series node, low VSS contacts under the A bar, high Y contacts over the B bar
        n = "".join("c" if self.series_node(i) else ("b" if i < f else "t") for i in range(2 * f + 1))
        p = "".join("t" if self.drain(i) is False and 0 < i < 2 * f else "c" for i in range(2 * f + 1))
        return self.gap_stacks(("A,B", n), ("A,B", p))

    def series_node(self, index):
        return (index - self.f) % 2 == 0

    def drain(self, index):
        """True where a pMOS column is Y, False where it is VDD."""
        return (index - self.f) % 2 == 1

    def wire(self):
        half = tech.Cnt_a / 2
        if self.f == 1:
            # VSS at column 0, the series node at 1, Y at 2; pMOS VDD Y VDD
            self.supply_straps([0], [0, 2])
            # Y: drain bar within the drain strap and above the VSS rail, strap up to the pMOS drain
            low = self.n_strap(2)[0]
            bottom, top = self.span(low, low + tech.Cnt_a, tech.rail_width / 2 + tech.M1_b, self.n_strap(2)[1])
            self.m1(self.col(1) - half, bottom, self.col(2) + half, top)
            self.pin("Y", *self.output(self.col(1), bottom, self.p_strap(1)[1], width=Y_WIDTH))
            self.poly(self.col(0) - 0.15, self.gate(0)[1])
            self.input_pad("A", self.col(0))
            self.poly(self.gate(1)[0], self.col(2) + 0.15)
            self.input_pad("B", self.col(2))
            return

        f, last = self.f, 2 * self.f
        columns = range(last + 1)
        self.supply_straps([i for i in columns if i < f and not self.series_node(i)],
                           [i for i in columns if not self.drain(i)])

        # series node: a high bar over the VSS columns, a low bar under the Y columns
        top, low = self.n_strap(0)[1], self.n_strap(0)[0]
        self.m1(self.col(0) - half, top - tech.Cnt_a, self.col(f) + half, top)
        self.m1(self.col(f) - half, low, self.col(last) + half, low + tech.Cnt_a)

        # Y: pMOS drains joined under the inner VDD contacts; each nMOS drain crosses the gap.
        # The bar may run over 1 um beside the series-node bar, so it keeps M1_e from it.
        p_low = self.p_strap(1)[0]
        vdd = min(self.p_strap(i)[0] for i in columns if self.drain(i) is False and 0 < i < last)
        p_bottom, p_top = self.span(p_low, p_low + tech.Cnt_a, self.n_strap(0)[1] + tech.M1_e, vdd - tech.M1_b)
        self.m1(self.col(1) - half, p_bottom, self.col(last - 1) + half, p_top)
        crossings = [self.output(self.col(i), self.n_strap(i)[0], self.p_strap(i)[1], width=Y_WIDTH)
                     for i in columns if i > f and not self.series_node(i)]
        for strap in crossings[1:]:
            self.m1(*strap)
        self.pin("Y", *crossings[0])

        # A contacted past gate 0, B past the last gate
        self.poly(self.col(0) - 0.15, self.gate(f - 1)[1])
        self.input_pad("A", self.col(0))
        self.poly(self.gate(f)[0], self.col(last) + 0.15)
        self.input_pad("B", self.col(last))
