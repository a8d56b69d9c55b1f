import math

from .. import draw, tech
from ..primitives import Stack
from .row import RowCell

NARROW = 0.30
OUTPUT_P = 1.24       # output pMOS finger width
OUTPUT = 18           # first output column

# Q arm, left of the output strap
Q_ARM = 0.35

# Via heights of the split columns, in the gap
CLKP_Y = 1.52
CLKB_Y = 2.00

# Metal2 clock runs, centre heights: clkp over the nMOS row, clkb over the pMOS row
CLKP_RUN = 0.64
CLKB_RUN = 2.75

# Metal2 band of the cell. The power grid lands Metal2 0.145 um either side of each rail's centre line where its
# straps cross the rails, so our Metal2 keeps M2.b from those landings.
METAL2_BOTTOM = 0.355
METAL2_TOP = 3.425

# Where the runs step toward the rails to cross the strap of D, as near its ends as the band allows
CLKP_UNDER = round(METAL2_BOTTOM + tech.Mn_a / 2, 3)
CLKB_OVER = round(METAL2_TOP - tech.Mn_a / 2, 3)

# Strips as (first column, last column, wide or narrow, nMOS contacts, pMOS contacts). The VSS strap of column 3
# ends at its bottom contact, so that the CLK pad can reach down over it.
STRIPS = [
    (0, 4, True, "cccbc", "ccccc"),
    (5, 8, False, "ccsb", "ccst"),
    (9, 11, True, "ccc", "ccc"),
    (12, 14, False, "csb", "cst"),
    (15, 16, False, "bc", "tc"),
]


class Dff(RowCell):
    """Q takes D at the rising edge of CLK: clock inverters of two fingers, a master and a slave each of a transmission
    gate and a clocked feedback inverter, and an output inverter of f fingers.

    clkp runs in Metal2 over the nMOS row and clkb over the pMOS row, each joined to the split columns by short jogs;
    every other net stays in Metal1 and GatPoly. Both runs step toward the rails where they cross the strap of D, clkp
    over its bottom end and clkb over its top end, so that they stay well clear of its pad.
    """

    inputs = ("CLK", "D")
    default_w_n = 0.74
    default_w_p = 1.04

    def fingers(self):
        return [1, 2]

    def ranges(self):
        return {"w_n": (self.default_w_n, self.default_w_n), "w_p": (self.default_w_p, self.default_w_p)}

    def columns(self):
        return OUTPUT + self.f

    def sites(self):
        span = (self.columns() - 1) * tech.contacted_pitch + 2 * (tech.Cnt_a / 2 + tech.Cnt_c) + tech.Act_b
        return math.ceil(round(span / tech.site, 6))

    def stacks(self):
        """Every strip as (first column, Stack nMOS, Stack pMOS)."""
        found = []
        for first, final, wide, n_contacts, p_contacts in STRIPS:
            w_n, w_p = (self.w_n, self.w_p) if wide else (NARROW, NARROW)
            found.append(self.strip(first, final, w_n, w_p, n_contacts, p_contacts))

        # output inverter
        last = self.columns() - 1
        output_n = "".join("b" if (index - OUTPUT) % 2 else "c" for index in range(OUTPUT - 1, last + 1))
        found.append(self.strip(OUTPUT - 1, last, self.w_n, OUTPUT_P, output_n, output_n.replace("b", "t")))
        return found

    def strip(self, first, final, w_n, w_p, n_contacts, p_contacts):
        gates = ",".join(f"G{index}" for index in range(first, final))
        return first, Stack("n", w_n, gates=gates, contacts=n_contacts), Stack("p", w_p, gates=gates, contacts=p_contacts)

    def frame(self):
        allowed = self.fingers()
        if self.f not in allowed:
            raise ValueError(f"f is {self.f}; Dff is drawn for f = {', '.join(map(str, allowed))}")
        for name, (low, high) in self.ranges().items():
            value = getattr(self, name)
            if not low - 1e-9 <= value <= high + 1e-9:
                raise ValueError(f"{name} is {value} um; Dff draws {low} um")
        self.strips = self.stacks()
        self.width = tech.snap(self.sites() * tech.site)
        span = (self.columns() - 1) * tech.contacted_pitch + 2 * (tech.Cnt_a / 2 + tech.Cnt_c)
        self.x0 = tech.snap((self.width - span) / 2)
        self.n, self.p = self.strips[0][1], self.strips[0][2]

    # GEOMETRY
    def col(self, index):
        return tech.snap(self.x0 + tech.Cnt_a / 2 + tech.Cnt_c + index * tech.contacted_pitch)

    def gate(self, index):
        """Left and right edge of the gate right of column index."""
        left = tech.snap(self.col(index) + tech.Cnt_a / 2 + tech.Cnt_f)
        return left, tech.snap(left + tech.gate_length)

    def strip_of(self, index):
        for first, n, p in self.strips:
            if first <= index < first + len(n.slots):
                return first, n, p
        raise ValueError(f"column {index} is in no strip")

    def n_strap(self, index):
        first, n, _ = self.strip_of(index)
        bottom, top = n.strap(index - first)
        return tech.snap(tech.n_bottom + bottom), tech.snap(tech.n_bottom + top)

    def p_strap(self, index):
        first, _, p = self.strip_of(index)
        bottom, top = p.strap(index - first)
        y0 = tech.snap(tech.p_top - p.w)
        return tech.snap(y0 + bottom), tech.snap(y0 + top)

    # DRAWING
    def draw_frame(self):
        for first, n, p in self.strips:
            x = tech.snap(self.col(first) - tech.Cnt_a / 2 - tech.Cnt_c)
            self.place_stack(n, tech.n_bottom, x)
            self.place_stack(p, tech.snap(tech.p_top - p.w), x)
        self.draw_row()

    def poly_box(self, x1, y1, x2, y2):
        draw.box(self.cell, tech.GatPoly, x1, y1, x2, y2)

    def contact(self, x, y):
        """A poly contact centred at x, y with its GatPoly pad."""
        half = tech.Cnt_a / 2 + tech.Cnt_d
        self.poly_box(x - half, y - half, x + half, y + half)
        draw.contact(self.cell, x, y)

    def via(self, x, y):
        """A Via1 centred at x, y with its Metal2 landing, long enough across for the M2.c1 end caps."""
        half = tech.V1_a / 2
        draw.box(self.cell, tech.Via1, x - half, y - half, x + half, y + half)
        self.m2(x - half - 0.05, y, x + half + 0.05)

    def m2(self, x1, y, x2):
        """A Metal2 run at centre height y."""
        half = tech.Mn_a / 2
        draw.box(self.cell, tech.Metal2, x1, y - half, x2, y + half)

    def jog(self, x, y1, y2):
        """A vertical Metal2 jog centred on x."""
        half = tech.Mn_a / 2
        draw.box(self.cell, tech.Metal2, x - half, y1, x + half, y2)

    def full_strap(self, index):
        self.vertical(self.col(index), self.n_strap(index)[0], self.p_strap(index)[1])

    def gate_up(self, index, y):
        """nMOS gate right of column index, drawn up to y."""
        left, right = self.gate(index)
        self.poly_box(left, tech.n_bottom, right, y)

    def gate_down(self, index, y):
        left, right = self.gate(index)
        self.poly_box(left, y, right, tech.p_top)

    def gate_through(self, index):
        left, right = self.gate(index)
        self.poly_box(left, tech.n_bottom, right, tech.p_top)

    def wire(self):
        half = tech.Cnt_a / 2
        cnt = tech.Cnt_a
        x = self.col
        last = self.columns() - 1

        # supplies
        vss = [1, 3, 8, 9, 14, 15] + [index for index in range(OUTPUT - 1, last + 1) if (index - OUTPUT) % 2]
        self.supply_straps(vss, vss)
        for index in (0, 2, 4, 5, 6, 10, 12, 16, OUTPUT):
            self.full_strap(index)

        # clock inverters: clkp on columns 0 and 4, clkb on column 2, CLK on gates 1 and 2, clkb on gates 0 and 3
        for index in range(4):
            self.gate_through(index)
        x_clk = tech.snap(x(2) + 0.37)
        self.contact(x_clk, 1.51)
        self.poly_box(self.gate(1)[0], 1.36, x_clk, 1.66)
        clk_bottom = tech.snap(self.n_strap(3)[1] + tech.M1_b)
        self.pin("CLK", x(2) + half + tech.M1_b, clk_bottom, x(4) - half - tech.M1_b, 1.68)
        x_left = tech.snap(x(0) + 0.37)
        self.contact(x_left, 1.99)
        x_clkb = tech.snap(x(3) + 0.14)
        self.contact(x_clkb, 1.99)
        self.m1(x_left - half, 1.86, x_clkb + half, 2.12)

        # clock vias in the rows: clkp on the nMOS straps of columns 0 and 4, clkb on the pMOS strap of column 2
        for index, y in ((0, CLKP_RUN), (4, CLKP_RUN), (2, CLKB_RUN)):
            self.m1(x(index) - 0.145, y - 0.105, x(index) + 0.145, y + 0.105)
            self.via(x(index), y)

        # clkp: the poly pad on column 4 that carries it to the master's pMOS gate
        x_clkp = tech.snap(x(4) + 0.14)
        self.contact(x_clkp, 1.75)
        self.m1(x(4) - half, 1.62, x_clkp + half, 1.88)

        # master gate: clkb on GatPoly from gate 3 under columns 4 and 5, clkp on GatPoly from the pad
        right = self.gate(5)[1]
        self.poly_box(self.gate(3)[0], 1.29, right, 1.42)
        self.gate_up(5, 1.42)
        self.poly_box(x_clkp, 1.60, right, 1.90)
        self.gate_down(5, 1.60)

        # D, M1.b clear of the clkp pad on column 4
        d_left = tech.snap(x_clkp + half + tech.M1_b)
        self.pin("D", d_left, 0.94, tech.snap(d_left + tech.pad_width), 1.90)

        # master feedback clocks: N4 on clkp, P4 on clkb
        taps = [self.split_column(6)]

        # mb on gate 7, low, to column 10 on a bar that steps up in the break
        left, right = self.gate(7)
        self.gate_through(7)
        x_mb = tech.snap((left + right) / 2)
        self.contact(x_mb, 1.04)
        jog = tech.snap(x(8) + 0.02)
        self.m1(x_mb - half - tech.M1_c1, 0.96, jog + cnt, 1.12)
        self.m1(jog, 0.96, jog + cnt, 1.60)
        self.m1(jog, 1.44, x(10), 1.60)

        # m from column 6, high, to gate 9 on a bar that steps down in the break
        self.gate_through(9)
        x_m = tech.snap(x(9) + 0.12)
        self.contact(x_m, 2.02)
        self.m1(x(6) - half, 2.31, jog + cnt, 2.47)
        self.m1(jog, 1.94, jog + cnt, 2.47)
        self.m1(jog, 1.94, x_m + half + tech.M1_c1, 2.10)

        # slave gate: N6 on clkp, P6 on clkb
        taps.append(self.split_column(10))

        # s: column 11 joined to column 12 in both rows
        self.m1(x(11) - half, 0.55, x(12) + half, 0.71)
        self.m1(x(11) - half, 3.07, x(12) + half, 3.23)

        # slave feedback clocks: N8 on clkb, P8 on clkp, crossed in Metal1 between the vias
        x_n8 = tech.snap(x(12) + 0.34)
        self.contact(x_n8, 1.06)
        self.gate_up(12, 1.21)
        self.contact(x_n8, 2.305)
        self.gate_down(12, 2.155)
        x_b = tech.snap(x(12) + 0.65)
        self.m1(x(12) + 0.26, 0.93, x_b + 0.21, 1.19)
        self.m1(x_b, 0.93, x_b + 0.21, CLKB_Y + 0.145)
        self.m1(x(12) + 0.26, CLKP_Y - 0.145, x(12) + 0.47, 2.435)
        taps.append((tech.snap(x(12) + 0.365), tech.snap(x_b + 0.105)))
        self.via(taps[-1][0], CLKP_Y)
        self.via(taps[-1][1], CLKB_Y)

        # sb: from column 16 to gate 13, contacted right of its gate
        self.gate_through(13)
        x_sb = tech.snap(self.gate(13)[0] + 0.47)
        self.poly_box(self.gate(13)[0], 1.91, x_sb + half + tech.Cnt_d, 2.21)
        draw.contact(self.cell, x_sb, 2.06)
        self.m1(x_sb - half - tech.M1_c1, 1.98, x(16), 2.14)

        # s: from column 12 over the top of the slave to gate 15, then on GatPoly to the output gates
        self.gate_through(15)
        x_s = tech.snap(x(15) + 0.17)
        self.contact(x_s, 2.695)
        self.m1(x(12) - half, 2.615, x_s + half, 2.775)
        self.m1(x_s - half, 2.565, x_s + half, 2.825)
        for index in range(OUTPUT - 1, last):
            self.gate_through(index)
        self.poly_box(self.gate(15)[0], 1.60, self.gate(last - 1)[1], 1.75)

        # Q
        outputs = [index for index in range(OUTPUT, last + 1) if not (index - OUTPUT) % 2]
        straps = [self.output(x(index), self.n_strap(index)[0], self.p_strap(index)[1]) for index in outputs]
        self.pin("Q", *straps[0])

        # arm of Q between the supply straps of the column before it
        before = outputs[0] - 1
        left, _, right, _ = straps[0]
        self.pin("Q", tech.snap(left - Q_ARM), tech.snap(self.n_strap(before)[1] + tech.M1_b), right,
                 tech.snap(self.p_strap(before)[0] - tech.M1_b), label=False)

        # clock runs, and the jogs from the split columns' vias
        half_run = tech.Mn_a / 2
        for x_clkp_via, x_clkb_via in taps:
            self.jog(x_clkp_via, CLKP_RUN - half_run, CLKP_Y)
            self.jog(x_clkb_via, CLKB_Y, CLKB_RUN + half_run)
        self.m2(x(0) - 0.145, CLKP_RUN, x(4) + 0.145)
        self.m2(taps[0][0] - half_run, CLKP_RUN, taps[-1][0] + half_run)
        self.m2(x(2) - 0.145, CLKB_RUN, x(4) + half_run)
        self.m2(taps[0][1] - half_run, CLKB_RUN, taps[-1][1] + half_run)

        # steps past D, from column 4 to the master feedback's jogs
        draw.box(self.cell, tech.Metal2, x(4) - 0.145, CLKP_UNDER - half_run, x(4) + 0.145, CLKP_RUN)
        self.jog(taps[0][0], CLKP_UNDER - half_run, CLKP_RUN)
        self.m2(x(4) - 0.145, CLKP_UNDER, taps[0][0] + half_run)
        self.jog(x(4), CLKB_RUN, CLKB_OVER + half_run)
        self.jog(taps[0][1], CLKB_RUN, CLKB_OVER + half_run)
        self.m2(x(4) - half_run, CLKB_OVER, taps[0][1] + half_run)

    def split_column(self, index):
        """Gate right of column index cut in the gap: the nMOS part contacted at the clkp via, the pMOS part at the
        clkb via. Gives the x of both vias."""
        x_contact = tech.snap(self.col(index) + 0.34)
        self.gate_up(index, CLKP_Y + 0.15)
        self.contact(x_contact, CLKP_Y)
        self.gate_down(index, CLKB_Y - 0.15)
        self.contact(x_contact, CLKB_Y)
        x_via = tech.snap(x_contact + 0.065)
        for y in (CLKP_Y, CLKB_Y):
            self.m1(self.col(index) + 0.26, y - 0.13, self.col(index) + 0.70, y + 0.13)
            self.via(x_via, y)
        return x_via, x_via
