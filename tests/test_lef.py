import json
import os
from pathlib import Path

import klayout.db as db
import pytest

from stave import lef, tech
from stave.library import make

CASES = Path(__file__).resolve().parent / "cases"


def inverter(tmp_path, edit=None):
    layout, top = make("Inv", {"f": 1}, "stave_inv_1")
    if edit:
        edit(layout, top)
    path = tmp_path / "stave_inv_1.gds"
    layout.write(str(path))
    return path


def test_pins_follow_the_subckt_order(tmp_path):
    text = lef.macro(inverter(tmp_path), "stave_inv_1", ["VSS", "A", "Y", "VDD"])
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == ["VSS", "A", "Y", "VDD"]
    assert "SIZE 1.44 BY 3.78 ;" in text


def test_every_metal1_piece_is_under_a_pin_or_obs(tmp_path):
    text = lef.macro(inverter(tmp_path), "stave_inv_1", ["Y", "A", "VDD", "VSS"])
    area = 0.0
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["RECT"]:
            x1, y1, x2, y2 = map(float, words[1:5])
            area += (x2 - x1) * (y2 - y1)
    layout, top = make("Inv", {"f": 1})
    metal = db.Region(top.begin_shapes_rec(layout.layer(*tech.Metal1))).merged()
    assert area == pytest.approx(metal.area() * layout.dbu ** 2, abs=1e-6)


def test_a_label_off_its_metal_fails(tmp_path):
    def move(layout, top):
        texts = top.shapes(layout.layer(*tech.Metal1_text))
        for shape in list(texts.each()):
            if shape.text_string == "A":
                texts.erase(shape)
        texts.insert(db.DText("A", db.DTrans(db.DVector(0.05, 2.0))))
    with pytest.raises(ValueError, match="label A is not on Metal1"):
        lef.macro(inverter(tmp_path, move), "stave_inv_1", ["Y", "A", "VDD", "VSS"])


def test_a_port_without_a_label_fails(tmp_path):
    with pytest.raises(ValueError, match="differ from the ports"):
        lef.macro(inverter(tmp_path), "stave_inv_1", ["Y", "A", "B", "VDD", "VSS"])


def test_a_missing_boundary_fails(tmp_path):
    def strip(layout, top):
        top.shapes(layout.layer(*tech.prBoundary)).clear()
    with pytest.raises(ValueError, match="no prBoundary"):
        lef.macro(inverter(tmp_path, strip), "stave_inv_1", ["Y", "A", "VDD", "VSS"])


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(RuntimeError):
        lef.macro(tmp_path / "absent.gds", "stave_inv_1", ["Y", "A", "VDD", "VSS"])


def test_a_schematic_without_the_cell_fails():
    with pytest.raises(ValueError, match="no .subckt stave_inv_1"):
        lef.ports(CASES / "no_subckt.spice", "stave_inv_1")


def test_rule_values_match_the_kit():
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    rules = json.loads(deck.read_text())["drc_rules"]
    names = [name for name in vars(tech) if name[:1].isupper() and "_" in name and isinstance(getattr(tech, name), float)]
    assert len(names) > 20
    for name in names:
        assert getattr(tech, name) == pytest.approx(rules[name]), name
