import argparse
import math
from pathlib import Path

import klayout.db as db

from . import draw, lef, tech
from .cells.row import place
from .library import check, flatten, make, values
from .primitives.mos import Stack
from .schematic import subckt

# PCELL VARIANTS
# Both ends and the middle of every range, f at 1, odd and at its maximum, and every contact letter.
# The odd_grid ones leave an odd number of grid steps of spare room in a contact column.
VARIANTS = {
    "v_inv_f1_n030_p030": ("Inv", {"f": 1, "w_n": 0.30, "w_p": 0.30}),
    "v_inv_f1_n063_p077": ("Inv", {"f": 1, "w_n": 0.63, "w_p": 0.77}),
    "v_inv_f1_n096_p124": ("Inv", {"f": 1, "w_n": 0.96, "w_p": 1.24}),
    "v_inv_f3_odd_grid": ("Inv", {"f": 3, "w_n": 0.905, "w_p": 1.185}),
    "v_inv_f7_n063_p077": ("Inv", {"f": 7, "w_n": 0.63, "w_p": 0.77}),
    "v_inv_f15_n090_p124": ("Inv", {"f": 15, "w_n": 0.90, "w_p": 1.24}),
    "v_inv_f16_n030_p030": ("Inv", {"f": 16, "w_n": 0.30, "w_p": 0.30}),
    "v_inv_f16_n096_p124": ("Inv", {"f": 16, "w_n": 0.96, "w_p": 1.24}),
    "v_nand2_f1_n030_p030": ("Nand2", {"f": 1, "w_n": 0.30, "w_p": 0.30}),
    "v_nand2_f1_n063_p077": ("Nand2", {"f": 1, "w_n": 0.63, "w_p": 0.77}),
    "v_nand2_f1_n096_p124": ("Nand2", {"f": 1, "w_n": 0.96, "w_p": 1.24}),
    "v_nand2_f2_n064_p064": ("Nand2", {"f": 2, "w_n": 0.64, "w_p": 0.64}),
    "v_nand2_f2_n090_p064": ("Nand2", {"f": 2, "w_n": 0.90, "w_p": 0.64}),
    "v_nand2_f2_odd_grid": ("Nand2", {"f": 2, "w_n": 0.645, "w_p": 0.985}),
    "v_nand2_f4_n080_p094": ("Nand2", {"f": 4, "w_n": 0.80, "w_p": 0.94}),
    "v_nand2_f8_n096_p124": ("Nand2", {"f": 8, "w_n": 0.96, "w_p": 1.24}),
    "v_aoi21_f1_n030_p098": ("Aoi21", {"f": 1, "w_n": 0.30, "w_p": 0.98}),
    "v_aoi21_f1_n063_p111": ("Aoi21", {"f": 1, "w_n": 0.63, "w_p": 1.11}),
    "v_aoi21_f1_n096_p124": ("Aoi21", {"f": 1, "w_n": 0.96, "w_p": 1.24}),
    "v_aoi21_f1_odd_grid": ("Aoi21", {"f": 1, "w_n": 0.455, "w_p": 0.985}),
    "v_maj3_f1_n064_p064": ("Maj3", {"f": 1, "w_n": 0.64, "w_p": 0.64}),
    "v_maj3_f1_n064_p097": ("Maj3", {"f": 1, "w_n": 0.64, "w_p": 0.97}),
    "v_maj3_f1_n096_p065": ("Maj3", {"f": 1, "w_n": 0.96, "w_p": 0.65}),
    "v_maj3_f2_n080_p080": ("Maj3", {"f": 2, "w_n": 0.80, "w_p": 0.80}),
    "v_maj3_f3_odd_grid": ("Maj3", {"f": 3, "w_n": 0.645, "w_p": 0.835}),
    "v_maj3_f4_n064_p097": ("Maj3", {"f": 4, "w_n": 0.64, "w_p": 0.97}),
    "v_maj3_f4_n068_p093": ("Maj3", {"f": 4, "w_n": 0.68, "w_p": 0.93}),
    "v_dff_f1": ("Dff", {"f": 1}),
    "v_dff_f2": ("Dff", {"f": 2}),
    "v_mos_n_w030_f1": ("MosStack", {"type": "n", "w": 0.30, "f": 1}),
    "v_mos_n_w063_f3_ab": ("MosStack", {"type": "n", "w": 0.63, "gates": "A,B", "f": 3, "contacts": "ctbsbtc"}),
    "v_mos_n_w064_cudtbs": ("MosStack", {"type": "n", "w": 0.64, "f": 5, "contacts": "cudtbs"}),
    "v_mos_n_odd_grid": ("MosStack", {"type": "n", "w": 0.955, "l": 0.135, "f": 3, "contacts": "ctbu"}),
    "v_mos_n_w096_f16": ("MosStack", {"type": "n", "w": 0.96, "f": 16}),
    "v_mos_n_w050_l100": ("MosStack", {"type": "n", "w": 0.50, "l": 1.0, "f": 2, "ext_bottom": 0.50, "ext_top": 3.0}),
    "v_mos_p_w030_f3": ("MosStack", {"type": "p", "w": 0.30, "f": 3, "contacts": "tbsc"}),
    "v_mos_p_w077_l057": ("MosStack", {"type": "p", "w": 0.77, "l": 0.565, "gates": "A,B,C", "f": 1, "contacts": "cdsu"}),
    "v_mos_p_w124_cudtbs": ("MosStack", {"type": "p", "w": 1.24, "f": 5, "contacts": "cudtbs"}),
    "v_mos_p_w124_f16": ("MosStack", {"type": "p", "w": 1.24, "gates": "A,B", "f": 16}),
    "v_tap_sub_2": ("Tap", {"type": "substrate", "width": 0.96}),
    "v_tap_sub_50": ("Tap", {"type": "substrate", "width": 24.0}),
    "v_tap_sub_100": ("Tap", {"type": "substrate", "width": 48.0}),
    "v_tap_well_1": ("Tap", {"type": "well", "width": 0.48}),
    "v_tap_well_100": ("Tap", {"type": "well", "width": 48.0}),
}

TIE_MARGIN = 0.40   # stack to the fixture's edge
TIE_GAP = 0.70      # tap centre to the nearest Activ edge of the stack, room for a grown strap


# FIXTURES
def tied_stack(params, name):
    """A MosStack on a tap of its body: substrate tap below an nMOS, NWell and well tap above a pMOS."""
    check("MosStack", params)
    stack = Stack(**values("MosStack", params))
    width = tech.site * max(2, math.ceil((stack.width + 2 * TIE_MARGIN) / tech.site - 1e-9))
    x0 = tech.snap((width - stack.width) / 2)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    if stack.type == "n":
        y0, rail, body = tech.snap(max(TIE_GAP, tech.tap_width / 2 + tech.Gat_d + stack.ext_bottom)), 0.0, "VSS"
    else:
        y0, body = 0.0, "VDD"
        rail = tech.snap(stack.w + max(TIE_GAP, tech.tap_width / 2 + tech.Gat_d + stack.ext_top))
        draw.box(top, tech.NWell, -tech.nwell_overhang, -tech.NW_c, width + tech.nwell_overhang,
                 rail + tech.tap_width / 2 + tech.NW_e)
    place(top, "Tap", {"type": "substrate" if stack.type == "n" else "well", "width": width}, 0, rail)
    place(top, "MosStack", params, x0, y0)
    draw.label(top, body, width / 2, rail)
    for index, slots in enumerate(stack.slots):
        if slots:
            bottom, top_edge = stack.strap(index)
            draw.label(top, f"C{index}", x0 + stack.column(index), y0 + (bottom + top_edge) / 2)
    flatten(layout, top)
    return layout, top


def tied_tap(params, name):
    full = values("Tap", params)
    layout, top = make("Tap", params, name)
    draw.label(top, "VSS" if full["type"] == "substrate" else "VDD", full["width"] / 2, 0)
    return layout, top


def layout_of(name):
    pcell, params = VARIANTS[name]
    if pcell == "MosStack":
        return tied_stack(params, name)
    if pcell == "Tap":
        return tied_tap(params, name)
    return make(pcell, params, name)


def tied(name):
    return VARIANTS[name][0] in ("MosStack", "Tap")


def config():
    """The sign-off configuration of the variants, as committed in signoff/variants.toml."""
    lines = ["# Generated by stave/variants.py (python -m stave.variants --config signoff/variants.toml).",
             'name = "variants"', 'kind = "cells"', 'kit = "ihp-sg13g2"', "", "[library]", "cells = ["]
    lines += [f'  "{name}",' for name in VARIANTS]
    lines += ["]", 'layout = "build/variants/gds/{cell}.gds"', 'schematic = "build/variants/spice/{cell}.spice"',
              'lef = ["build/variants/variants.lef"]', 'joined = ["VDD", "VSS"]']
    for name in VARIANTS:
        if tied(name):
            pcell, params = VARIANTS[name]
            ports = subckt(pcell, params, name).splitlines()[1].split()[2:]
            lines += ["", "[[cell]]", f'name = "{name}"', "row = false", 'lef = ""', f'ports = "{" ".join(ports)}"']
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the GDS, schematic and LEF of every PCell variant.")
    parser.add_argument("--out", default="build/variants")
    parser.add_argument("--config", help="write the sign-off configuration here instead")
    args = parser.parse_args(argv)
    if args.config:
        Path(args.config).write_text(config())
        return
    out = Path(args.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    macros = []
    for name, (pcell, params) in VARIANTS.items():
        layout, _ = layout_of(name)
        gds = out / "gds" / f"{name}.gds"
        layout.write(str(gds))
        text = subckt(pcell, params, name)
        (out / "spice" / f"{name}.spice").write_text(text)
        if not tied(name):
            macros.append(lef.macro(gds, name, text.splitlines()[1].split()[2:]))
    (out / "variants.lef").write_text(lef.library(macros, "# Generated by stave/variants.py from the GDS of the PCell variants."))
    print(f"{len(VARIANTS)} variants in {out}")


if __name__ == "__main__":
    main()
