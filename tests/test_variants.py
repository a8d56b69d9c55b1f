import re
from pathlib import Path

import klayout.db as db
import pytest

from stave import draw, schematic, tech, variants
from stave.library import CELLS, make, write

ROOT = Path(__file__).resolve().parent.parent


def devices(text):
    """Device lines of a .subckt as sorted tuples, instance names left out."""
    found = []
    for line in text.splitlines():
        if line[:1].upper() == "X":
            words = line.split()
            found.append(tuple(words[1:]))
    return sorted(found)


# CONFIGURATION
def test_the_committed_configuration_is_the_generated_one():
    assert (ROOT / "signoff/variants.toml").read_text() == variants.config()


def test_every_pcell_has_variants_at_both_ends_of_f():
    for pcell in ("MosStack", "Tap", "Inv", "Nand2", "Aoi21", "Maj3", "Dff"):
        assert any(name for name, (kind, _) in variants.VARIANTS.items() if kind == pcell), pcell
    inverters = [params["f"] for kind, params in variants.VARIANTS.values() if kind == "Inv"]
    assert 1 in inverters and tech.fingers_max in inverters and any(f % 2 and f > 1 for f in inverters)


def test_every_contact_letter_is_signed_off():
    letters = set("".join(params.get("contacts", "") for kind, params in variants.VARIANTS.values() if kind == "MosStack"))
    assert letters == set("csudtb")


# SCHEMATICS FROM PARAMETERS
@pytest.mark.parametrize("cell", sorted(CELLS))
def test_generated_schematic_equals_the_committed_one(cell):
    pcell, params = CELLS[cell]
    committed = next((ROOT / "cells").glob(f"*/{cell}.spice")).read_text()
    generated = schematic.subckt(pcell, params, cell)
    assert re.search(rf"^\.subckt {cell} (.*)$", committed, re.M).group(1) == generated.splitlines()[1].split(maxsplit=2)[2]
    assert devices(committed) == devices(generated)


def test_a_stack_schematic_names_each_contacted_column():
    text = schematic.subckt("MosStack", {"type": "p", "w": 0.64, "gates": "A,B", "f": 1, "contacts": "csb"}, "stack")
    assert text.splitlines()[1] == ".subckt stack C0 C2 VDD"
    assert devices(text) == [("C0", "G0", "S1", "VDD", "sg13_lv_pmos", "w=0.64u", "l=0.13u", "ng=1"),
                             ("S1", "G1", "C2", "VDD", "sg13_lv_pmos", "w=0.64u", "l=0.13u", "ng=1")]


def test_a_dff_schematic_gives_the_clock_and_output_inverters_their_fingers():
    text = schematic.subckt("Dff", {"f": 2}, "dff")
    assert text.splitlines()[1] == ".subckt dff Q CLK D VDD VSS"
    assert ("Q", "s", "VSS", "VSS", "sg13_lv_nmos", "w=1.48u", "l=0.13u", "ng=2") in devices(text)
    assert ("Q", "s", "VDD", "VDD", "sg13_lv_pmos", "w=2.48u", "l=0.13u", "ng=2") in devices(text)
    assert ("clkp", "clkb", "VDD", "VDD", "sg13_lv_pmos", "w=2.08u", "l=0.13u", "ng=2") in devices(text)
    assert ("s", "clkb", "mb", "VDD", "sg13_lv_pmos", "w=1.04u", "l=0.13u", "ng=1") in devices(text)
    assert len(devices(text)) == 22


def test_a_nand2_schematic_scales_with_f():
    text = schematic.subckt("Nand2", {"f": 4, "w_n": 0.80, "w_p": 0.94}, "nand")
    assert ("n1", "A", "VSS", "VSS", "sg13_lv_nmos", "w=3.2u", "l=0.13u", "ng=4") in devices(text)
    assert ("Y", "B", "VDD", "VDD", "sg13_lv_pmos", "w=3.76u", "l=0.13u", "ng=4") in devices(text)


# RANGES AS DRAWN
REFUSED = [
    ("Nand2", {"f": 2, "w_n": 0.55, "w_p": 0.77}, "w_n"),
    ("Nand2", {"f": 2, "w_n": 0.30, "w_p": 0.30}, "w_n"),
    ("Nand2", {"f": 8, "w_n": 0.96, "w_p": 0.635}, "w_p"),
    ("Nand2", {"f": 2, "w_n": 0.635, "w_p": 1.10}, "w_n"),
    ("Aoi21", {"f": 1, "w_n": 0.90, "w_p": 0.64}, "w_p"),
    ("Aoi21", {"f": 1, "w_p": 0.975}, "w_p"),
    ("Aoi21", {"f": 1, "w_p": 0.30}, "w_p"),
    ("Inv", {"w_n": 0.301}, "w_n"),
    ("Maj3", {"f": 1, "w_n": 0.635, "w_p": 0.93}, "w_n"),
    ("Maj3", {"f": 1, "w_n": 0.68, "w_p": 0.635}, "w_p"),
    ("Maj3", {"f": 1, "w_n": 0.64, "w_p": 0.975}, "w_p"),
    ("Maj3", {"f": 1, "w_n": 0.65, "w_p": 0.97}, "w_n and w_p"),
    ("Maj3", {"f": 2, "w_n": 0.965, "w_p": 0.64}, "w_n"),
    ("Maj3", {"f": 4, "w_n": 0.685, "w_p": 0.93}, "w_n and w_p"),
    ("Maj3", {"f": 1, "w_n": 0.90, "w_p": 0.715}, "w_n and w_p"),
    ("Dff", {"f": 3}, "f"),
    ("Dff", {"f": 1, "w_n": 0.90}, "w_n"),
    ("Dff", {"f": 2, "w_p": 1.24}, "w_p"),
    ("Tap", {"type": "substrate", "width": 0.48}, "width"),
    ("MosStack", {"w": 0.635, "contacts": "uc"}, "contacts"),
    ("MosStack", {"w": 0.635, "contacts": "cd"}, "contacts"),
    ("MosStack", {"ext_top": 3.005}, "ext_top"),
]


@pytest.mark.parametrize("pcell, params, name", REFUSED)
def test_a_value_past_the_drawn_range_is_refused_by_its_own_name(tmp_path, pcell, params, name):
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        write(pcell, params, tmp_path / "bad.gds", "bad")
    assert not (tmp_path / "bad.gds").exists()


@pytest.mark.parametrize("pcell, params", [
    ("Nand2", {"f": 2, "w_n": 0.64, "w_p": 0.64}), ("Aoi21", {"f": 1, "w_p": 0.98}), ("Tap", {"type": "well", "width": 0.48}),
    ("Maj3", {"f": 4, "w_n": 0.64, "w_p": 0.97}), ("Maj3", {"f": 1, "w_n": 0.96, "w_p": 0.65}),
    ("MosStack", {"w": 0.64, "contacts": "ud"}), ("MosStack", {"ext_top": 3.0}),
])
def test_a_value_at_the_drawn_limit_is_drawn(tmp_path, pcell, params):
    write(pcell, params, tmp_path / "good.gds", "good")
    assert (tmp_path / "good.gds").stat().st_size > 0


# PINS FOR THE ROUTER
def pins(pcell, params):
    layout, top = make(pcell, params)
    metal = db.Region(top.begin_shapes_rec(layout.layer(*tech.Metal1_pin)))
    found = {}
    for shape in top.shapes(layout.layer(*tech.Metal1_text)).each():
        point = db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1, 1))
        boxes = [polygon.bbox() for polygon in metal.interacting(point).each()]
        found[shape.text_string] = [(box.width() * layout.dbu, box.height() * layout.dbu) for box in boxes]
    return found


# The C pad of Maj3 lies between the A and B tracks, so it has no room for the kit's height.
BETWEEN_TRACKS = {("Maj3", "C")}


@pytest.mark.parametrize("name", sorted(name for name in variants.VARIANTS if not variants.tied(name)))
def test_pins_are_at_least_as_wide_as_the_kit(name):
    pcell, params = variants.VARIANTS[name]
    for pin, boxes in pins(pcell, params).items():
        width, height = max(boxes)
        if pin in ("Y", "Q"):
            assert width >= tech.pin_width - 1e-9, (pin, boxes)
        elif (pcell, pin) in BETWEEN_TRACKS:
            assert width >= tech.V1_a + 2 * 0.05 - 1e-9 and height >= tech.access_height - 1e-9, (pin, boxes)
            assert width * height >= 0.315 * 0.33 - 1e-9, (pin, boxes)
        elif pin not in ("VDD", "VSS"):
            assert width >= 0.315 - 1e-9 and height >= 0.33 - 1e-9, (pin, boxes)


# The pads of the kit's sg13g2_dfrbpq_1: CLK 0.54 by 0.32 um, D 0.345 by 0.82 um, and the wider arm of Q 0.435 um.
KIT_DFF_PADS = {"CLK": 0.54 * 0.32, "D": 0.345 * 0.82}
KIT_DFF_ARM = 0.435


@pytest.mark.parametrize("f", [1, 2])
def test_dff_pins_are_no_smaller_than_the_kits(f):
    found = pins("Dff", {"f": f})
    for pin, area in KIT_DFF_PADS.items():
        width, height = max(found[pin])
        assert width * height >= area - 1e-9, (pin, found[pin])
    assert max(width for width, _ in found["Q"]) >= KIT_DFF_ARM - 1e-9, found["Q"]


# CONTACT ROWS
@pytest.mark.parametrize("type", ["n", "p"])
def test_contacts_keep_their_pitch_and_enclosure_at_every_width(type):
    steps = round((tech.width_max[type] - tech.contacted_width_min) / tech.grid)
    for step in range(steps + 1):
        w = tech.snap(tech.contacted_width_min + step * tech.grid)
        slots = draw.contact_slots(0, w)
        assert slots, w
        assert slots[0] - tech.Cnt_a / 2 >= tech.Cnt_c - 1e-9 and w - slots[-1] - tech.Cnt_a / 2 >= tech.Cnt_c - 1e-9, w
        assert all(abs(b - a - tech.Cnt_a - tech.Cnt_b) < 1e-9 for a, b in zip(slots, slots[1:])), (w, slots)
        assert (len(slots) >= 2) == (w >= tech.two_rows_width - 1e-9), w
        assert (len(slots) >= 3) == (w >= tech.three_rows_width - 1e-9), w
