import json
import os
from pathlib import Path

import klayout.db as db
import pytest

from stave import lef, tech
from stave.library import make

CASES = Path(__file__).resolve().parent / "cases"


def written(tmp_path, pcell, params, name, edit=None):
    layout, top = make(pcell, params, name)
    if edit:
        edit(layout, top)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def inverter(tmp_path, edit=None):
    return written(tmp_path, "Inv", {"f": 1}, "stave_inv_1", edit)


def antenna(text):
    values, pin = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        if words[:1] in (["ANTENNAGATEAREA"], ["ANTENNADIFFAREA"]):
            values[pin, words[0]] = float(words[1])
    return values


def region(layout, top, spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec)))


def erase_contacts(layout, top, keep):
    contacts = top.shapes(layout.layer(*tech.Cont))
    for shape in list(contacts.each()):
        if not keep(db.Region(shape.polygon)):
            contacts.erase(shape)


def label_metal(layout, top, name):
    metal = region(layout, top, tech.Metal1).merged()
    for shape in top.shapes(layout.layer(*tech.Metal1_text)).each():
        if shape.text_string == name:
            return metal.interacting(db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1, 1)))
    raise AssertionError(f"no label {name}")


def test_pins_follow_the_subckt_order(tmp_path):
    text = lef.macro(inverter(tmp_path), "stave_inv_1", ["VSS", "A", "Y", "VDD"])
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == ["VSS", "A", "Y", "VDD"]
    assert "SIZE 1.44 BY 3.78 ;" in text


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


def test_antenna_areas_of_the_unit_inverter(tmp_path):
    w_n, w_p, l = 0.90, 1.24, tech.gate_length
    gate = (w_n + w_p) * l                                  # 2.14 x 0.13 = 0.2782
    drain = tech.Cnt_f + tech.Cnt_a + tech.Cnt_c            # 0.11 + 0.16 + 0.07 = 0.34, gate edge to Activ edge
    path = written(tmp_path, "Inv", {"f": 1, "w_n": w_n, "w_p": w_p}, "stave_inv_1")
    values = antenna(lef.macro(path, "stave_inv_1", ["Y", "A", "VDD", "VSS"]))
    assert values == pytest.approx({("A", "ANTENNAGATEAREA"): gate, ("Y", "ANTENNADIFFAREA"): drain * (w_n + w_p)}, abs=1e-4)


def test_antenna_areas_of_a_two_finger_inverter(tmp_path):
    w_n, w_p, l = 0.90, 1.24, tech.gate_length
    gate = 2 * (w_n + w_p) * l                              # 2 x 2.14 x 0.13 = 0.5564
    shared = 2 * tech.Cnt_f + tech.Cnt_a                    # 0.11 + 0.16 + 0.11 = 0.38, the one Y column between the gates
    path = written(tmp_path, "Inv", {"f": 2, "w_n": w_n, "w_p": w_p}, "stave_inv_2")
    values = antenna(lef.macro(path, "stave_inv_2", ["Y", "A", "VDD", "VSS"]))
    assert values == pytest.approx({("A", "ANTENNAGATEAREA"): gate, ("Y", "ANTENNADIFFAREA"): shared * (w_n + w_p)}, abs=1e-4)


def test_an_uncontacted_series_node_is_not_output_diffusion(tmp_path):
    w_n, w_p, l = 0.90, 1.10, tech.gate_length
    drain = tech.Cnt_f + tech.Cnt_a + tech.Cnt_c
    shared = 2 * tech.Cnt_f + tech.Cnt_a

    # nMOS VSS A n1 B Y with n1 uncontacted, pMOS VDD A Y B VDD
    path = written(tmp_path, "Nand2", {"f": 1, "w_n": w_n, "w_p": w_p}, "stave_nand2_1")
    values = antenna(lef.macro(path, "stave_nand2_1", ["Y", "A", "B", "VDD", "VSS"]))
    assert values == pytest.approx({("A", "ANTENNAGATEAREA"): (w_n + w_p) * l, ("B", "ANTENNAGATEAREA"): (w_n + w_p) * l,
                                    ("Y", "ANTENNADIFFAREA"): drain * w_n + shared * w_p}, abs=1e-4)


def test_an_input_without_its_poly_contact_fails(tmp_path):
    def cut(layout, top):
        activ = region(layout, top, tech.Activ)
        erase_contacts(layout, top, lambda contact: not contact.interacting(activ).is_empty())
    with pytest.raises(ValueError, match="stave_inv_1: input A reaches no gate"):
        lef.macro(inverter(tmp_path, cut), "stave_inv_1", ["Y", "A", "VDD", "VSS"])


def test_an_input_label_on_the_output_fails(tmp_path):
    def move(layout, top):
        texts = top.shapes(layout.layer(*tech.Metal1_text))
        y = next(shape.text_pos for shape in texts.each() if shape.text_string == "Y")
        for shape in list(texts.each()):
            if shape.text_string == "A":
                texts.erase(shape)
        texts.insert(db.Text("A", db.Trans(db.Vector(y.x, y.y))))
    with pytest.raises(ValueError, match="stave_inv_1: input A reaches no gate"):
        lef.macro(inverter(tmp_path, move), "stave_inv_1", ["Y", "A", "VDD", "VSS"])


def test_an_output_without_its_drain_contacts_fails(tmp_path):
    def cut(layout, top):
        output = label_metal(layout, top, "Y")
        erase_contacts(layout, top, lambda contact: contact.interacting(output).is_empty())
    with pytest.raises(ValueError, match="stave_inv_1: output Y reaches no diffusion"):
        lef.macro(inverter(tmp_path, cut), "stave_inv_1", ["Y", "A", "VDD", "VSS"])


def test_the_flip_flop_data_input_reaches_diffusion_and_its_metal2_is_obstruction(tmp_path):
    path = written(tmp_path, "Dff", {"f": 1}, "stave_dff_1")
    text = lef.macro(path, "stave_dff_1", ["Q", "CLK", "D", "VDD", "VSS"])
    values = antenna(text)
    assert ("D", "ANTENNADIFFAREA") in values and ("D", "ANTENNAGATEAREA") not in values
    assert ("CLK", "ANTENNAGATEAREA") in values and ("Q", "ANTENNADIFFAREA") in values
    obstruction = text.split("  OBS")[1]
    assert "LAYER Metal2 ;" in obstruction and "LAYER Metal2" not in text.split("  OBS")[0]

    # every Metal2 shape lies under the obstruction, and none over a pin
    layout, top = make("Dff", {"f": 1}, "stave_dff_1")
    upper = region(layout, top, tech.Metal2).merged()
    written_area = sum((float(w[3]) - float(w[1])) * (float(w[4]) - float(w[2]))
                       for w in (line.split() for line in obstruction.split("LAYER Metal2 ;")[1].splitlines())
                       if w[:1] == ["RECT"])
    assert written_area == pytest.approx(upper.area() * layout.dbu ** 2, abs=1e-6)
    assert (upper & region(layout, top, tech.Metal1_pin)).is_empty()


# The clock runs may cross the ends of the strap of D, never a pad.
@pytest.mark.parametrize("f", [1, 2])
def test_no_metal2_lies_over_a_flip_flop_signal_pad(f):
    layout, top = make("Dff", {"f": f})
    upper = region(layout, top, tech.Metal2)
    pads = region(layout, top, tech.Metal1_pin)
    for name in ("Q", "CLK", "D"):
        pad = pads.interacting(label_metal(layout, top, name))
        assert not pad.is_empty(), name
        assert (upper & pad).is_empty(), name


def test_a_diffusion_only_input_of_another_name_fails(tmp_path, monkeypatch):
    # Q read as an input reaches the output drains and no gate.
    monkeypatch.delitem(lef.DIRECTION, "Q")
    path = written(tmp_path, "Dff", {"f": 1}, "stave_dff_1")
    with pytest.raises(ValueError, match="stave_dff_1: input Q reaches no gate"):
        lef.macro(path, "stave_dff_1", ["Q", "CLK", "D", "VDD", "VSS"])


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


def pin_rects(text, cell, pin):
    macro = text.split(f"MACRO {cell}\n", 1)[1].split(f"END {cell}\n", 1)[0]
    port = macro.split(f"  PIN {pin}\n", 1)[1].split(f"  END {pin}\n", 1)[0]
    return [tuple(float(word) for word in line.split()[1:5]) for line in port.splitlines() if line.split()[:1] == ["RECT"]]


# Each of these outputs has a strap and a bar or second strap that take a Via1 either way round.
@pytest.mark.parametrize("cell", ["stave_inv_2", "stave_nand2_1", "stave_nand2_2", "stave_aoi21_1"])
def test_an_output_takes_a_via_in_two_places_in_the_committed_lef(cell):
    text = (Path(__file__).resolve().parent.parent / "lef/stave.lef").read_text()
    places = [rect for rect in pin_rects(text, cell, "Y")
              if min(rect[2] - rect[0], rect[3] - rect[1]) >= tech.access_length - 1e-9]
    assert len(places) >= 2, pin_rects(text, cell, "Y")
