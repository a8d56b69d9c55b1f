from .. import draw, tech
from ..pcell import Checked


class TapStrip:
    """A substrate or well tap under a rail, centred on y = 0, from x = 0 to width."""

    def __init__(self, type="substrate", width=2 * tech.site):
        self.type, self.width = type, width
        if type not in ("substrate", "well"):
            raise ValueError(f"type is {type!r}; it must be 'substrate' or 'well'")
        # One site of substrate tap leaves its pSD short of pSD.k.
        low = 2 if type == "substrate" else 1
        sites = width / tech.site
        if not low - 1e-6 <= sites <= 100 + 1e-6 or abs(sites - round(sites)) > 1e-6:
            raise ValueError(f"width is {width} um; a {type} tap is {low} to 100 sites of {tech.site} um "
                             f"({low * tech.site:g} to {100 * tech.site:g} um)")

    def contacts(self):
        """One contact in the middle of every site."""
        return [tech.snap((index + 0.5) * tech.site) for index in range(round(self.width / tech.site))]


def draw_tap(cell, strip, y0=0.0):
    half = tech.tap_width / 2
    draw.box(cell, tech.Activ, 0, y0 - half, strip.width, y0 + half)
    for x in strip.contacts():
        draw.contact(cell, x, y0)
    rail = tech.rail_width / 2
    draw.box(cell, tech.Metal1, 0, y0 - rail, strip.width, y0 + rail)
    # The well tap gets no implant layer: Activ without pSD is N+ in this kit.
    if strip.type == "substrate":
        draw.box(cell, tech.pSD, -tech.psd_overhang, y0 - tech.tap_psd_half,
                 strip.width + tech.psd_overhang, y0 + tech.tap_psd_half)
    else:
        enclosure = half + tech.NW_e
        draw.box(cell, tech.NWell, -tech.nwell_overhang, y0 - enclosure, strip.width + tech.nwell_overhang, y0 + enclosure)


class Tap(Checked):
    """A ptap1 (substrate) or ntap1 (well) strip with its Metal1 rail."""

    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Tap type", default="substrate",
                   choices=[["substrate (ptap1)", "substrate"], ["well (ntap1)", "well"]])
        self.param("width", self.TypeDouble, "Width", default=2 * tech.site, unit="um")

    def display_text_impl(self):
        return f"Tap({self.type} {self.width})"

    def geometry(self):
        return TapStrip(self.type, self.width)

    def draw(self):
        draw_tap(self.cell, self.geometry())
