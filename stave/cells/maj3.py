from .. import draw, tech
from ..primitives import Stack
from .row import RowCell

# Gate order along the strip, left to right; the output inverter's fingers follow.
GATES = ["A", "B", "C", "A", "B"]
INNER, LAST_VSS = 3, 5   # diffusion columns of the inner node and of the last supply column before the inverter


def tracks_height():
    """Gap between the Activ rows that the three input tracks need, in um.

    From the nMOS side: the A track, the C pad (tall enough for a Via1) and the B track, each M1.b from the next.
    The straps end 0.02 um inside their Activ, so each side needs M1.b less 0.02, and never less than Cnt.e.
    """
    edge = max(tech.M1_b - (tech.Cnt_c - tech.M1_c1), tech.Cnt_e)
    return round(2 * edge + 2 * tech.Cnt_a + tech.access_height + 2 * tech.M1_b, 3)


class Maj3(RowCell):
    """Y = (A & B) | (B & C) | (A & C): the mirror carry gate drives the inner node, an inverter drives Y.

    nMOS: n2 A VSS B n2 C inner A n1 B VSS, then the inverter (Y VSS Y ...); the pMOS mirrors it with p2 and p1.
    C sits next to the inner node, so it is the fast input. f counts the inverter's fingers; the majority stage
    keeps one finger per input.
    """

    inputs = ("A", "B", "C")
    default_w_n = 0.68
    default_w_p = 0.93

    def fingers(self):
        return [1, 2, 3, 4]

    def sites(self):
        return tech.sites_for(len(GATES) + self.f)

    @staticmethod
    def room():
        """Most that w_n and w_p may add up to, so that the gap keeps the three tracks."""
        return round(tech.p_top - tech.n_bottom - tracks_height(), 3)

    def ranges(self):
        # Both rows need two contact rows for the bars.
        low = tech.two_rows_width
        return {"w_n": (low, round(min(tech.width_max["n"], self.room() - low), 3)),
                "w_p": (low, round(min(tech.width_max["p"], self.room() - low), 3))}

    def frame(self):
        super().frame()
        if self.w_n + self.w_p > self.room() + 1e-9:
            raise ValueError(f"w_n and w_p are {self.w_n} and {self.w_p} um; Maj3 draws them adding up to at most "
                             f"{self.room()} um, which leaves the gap to its input tracks")

    def columns(self):
        return len(GATES) + self.f + 1

    def is_output(self, index):
        return index > LAST_VSS and (index - LAST_VSS) % 2 == 1

    def stacks(self):
        gates = ",".join(GATES + ["I"] * self.f)
        n = "cbccsb" + "c" * self.f
        p = "ctccst" + "c" * self.f
        gap = tech.snap(tech.p_top - self.w_p - (tech.n_bottom + self.w_n))
        return Stack("n", self.w_n, gates=gates, contacts=n, ext_top=gap), Stack("p", self.w_p, gates=gates, contacts=p)

    # GAP TRACKS
    def tracks(self):
        """Bottom of the A track, the C pad and the B track."""
        n_metal = max(self.n_strap(index)[1] for index, slots in enumerate(self.n.slots) if slots)
        p_metal = min(self.p_strap(index)[0] for index, slots in enumerate(self.p.slots) if slots)
        a = tech.snap_up(max(n_metal + tech.M1_b, self.n_top + tech.Cnt_e))
        c = tech.snap(a + tech.Cnt_a + tech.M1_b)
        b = tech.snap(c + tech.access_height + tech.M1_b)
        if b + tech.Cnt_a + tech.M1_b > p_metal + 1e-9 or b + tech.Cnt_a + tech.Cnt_e > self.yp + 1e-9:
            raise ValueError(f"w_n is {self.w_n} um and w_p is {self.w_p} um; they leave no room for the Maj3 input tracks")
        return a, c, b

    def geometry(self):
        self.frame()
        self.track_a, self.track_c, self.track_b = self.tracks()

    def poly_at(self, x1, x2, y):
        """A GatPoly pad around a contact at height y, from x1 to x2."""
        half = tech.Cnt_a / 2 + tech.Cnt_d
        draw.box(self.cell, tech.GatPoly, x1, y - half, x2, y + half)

    def gate_contact(self, index, y, x=None):
        """Poly contact on gate index at height y, centred on the gate unless x is given."""
        x = sum(self.gate(index)) / 2 if x is None else x
        half = tech.Cnt_a / 2 + tech.Cnt_d
        self.poly_at(min(x - half, self.gate(index)[0]), max(x + half, self.gate(index)[1]), y)
        draw.contact(self.cell, x, y)
        return x

    def wire(self):
        half = tech.Cnt_a / 2
        last = self.columns() - 1
        supplies = [1] + [index for index in range(LAST_VSS, last + 1) if not self.is_output(index)]
        self.supply_straps(supplies, supplies)

        # n2 and p2: bars over the supply column between their two columns
        n_bar = self.n_strap(0)[1]
        p_bar = self.p_strap(0)[0]
        self.m1(self.col(0) - half, n_bar - tech.Cnt_a, self.col(2) + half, n_bar)
        self.m1(self.col(0) - half, p_bar, self.col(2) + half, p_bar + tech.Cnt_a)

        # inner node: bars from its columns to the last supply column, joined across the gap there
        self.m1(self.col(INNER) - half, n_bar - tech.Cnt_a, self.col(LAST_VSS) + half, n_bar)
        self.m1(self.col(INNER) - half, p_bar, self.col(LAST_VSS) + half, p_bar + tech.Cnt_a)
        self.vertical(self.col(LAST_VSS), n_bar - tech.Cnt_a, p_bar + tech.Cnt_a)

        # inverter gates: one poly bar, contacted on the first gate beside the inner node
        a, c, b = self.track_a, self.track_c, self.track_b
        y_inner = tech.snap(c + tech.access_height / 2)
        first, final = len(GATES), len(GATES) + self.f - 1
        x_inner = self.gate_contact(first, y_inner)
        self.poly_at(self.gate(first)[0], self.gate(final)[1], y_inner)
        pad = tech.Cnt_a / 2 + tech.M1_c1

        # inner node to the output inverter
        self.m1(self.col(LAST_VSS), y_inner - pad, x_inner + half, y_inner + pad)

        # Y: the first drain column steps right across the gap, clear of the inverter's gate contact
        outputs = [index for index in range(LAST_VSS + 1, last + 1) if self.is_output(index)]
        step = tech.snap(x_inner + half + tech.M1_b)
        first_y = outputs[0]
        self.pin("Y", *self.output(self.col(first_y), self.n_strap(first_y)[0], self.p_strap(first_y)[1], left=step))
        self.pin("Y", *self.output(self.col(first_y), self.n_strap(first_y)[0], self.n_strap(first_y)[1]), label=False)
        self.pin("Y", *self.output(self.col(first_y), self.p_strap(first_y)[0], self.p_strap(first_y)[1]), label=False)
        for index in outputs[1:]:
            self.pin("Y", *self.output(self.col(index), self.n_strap(index)[0], self.p_strap(index)[1]), label=False)
        if len(outputs) > 1:
            middle = tech.snap((self.n_top + self.yp) / 2)
            self.pin("Y", step, middle - half, self.col(outputs[-1]) + tech.pin_width / 2, middle + half, label=False)

        # A: a tall pad over column 0, the track along the bottom of the gap to the second A gate
        x_a = self.col(0)
        self.poly_at(x_a - tech.Cnt_a / 2 - tech.Cnt_d, self.gate(0)[1], a + half)
        draw.contact(self.cell, x_a, a + half)
        self.pin("A", x_a - tech.pad_width / 2, a, x_a + tech.pad_width / 2, b + tech.Cnt_a)
        x_a2 = self.gate_contact(3, a + half)
        self.pin("A", x_a, a, x_a2 + pad, a + tech.Cnt_a, label=False)

        # B: a tall pad on the first B gate, the track along the top of the gap
        x_b = self.gate_contact(1, b + half)
        self.pin("B", x_b - tech.pad_width / 2, c, x_b + tech.pad_width / 2, b + tech.Cnt_a)
        # The second B contact stands left of its gate's centre and below the track, M1.b clear of the inner node.
        x_b2 = tech.snap(self.gate(4)[1] - tech.Cnt_a / 2 - tech.Cnt_d)
        y_b2 = tech.snap(b + tech.Cnt_a - pad - half)
        self.gate_contact(4, y_b2, x_b2)
        self.pin("B", x_b2 - half, y_b2 - pad, x_b2 + half, b + tech.Cnt_a, label=False)
        self.pin("B", x_b, b, x_b2, b + tech.Cnt_a, label=False)

        # C: a pad between the tracks, long enough for M1.d, reaching over the second A gate
        x_c = self.gate_contact(2, y_inner)
        self.pin("C", x_c - tech.pad_width / 2, c, sum(self.gate(3)) / 2 + tech.pad_width / 2, c + tech.access_height)
