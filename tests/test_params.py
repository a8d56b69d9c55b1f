import math
import re

import klayout.db as db
import pytest

from stave.library import PCELLS, check, declaration, library, write
from stave.pcell import Declaration, check_type

library()

WRONG = {
    Declaration.TypeInt: ["2", 2.0, True, None],
    Declaration.TypeDouble: ["wide", "1", True, None, math.nan, math.inf],
    Declaration.TypeString: [1, 0.5, None, ["n"]],
}

# Every length in the library is in um, so every TypeDouble message names um.
EXPECTED = {
    Declaration.TypeInt: "a whole number",
    Declaration.TypeDouble: "a number in um",
    Declaration.TypeString: "a string",
}

CASES = [(pcell, decl.name, value, EXPECTED[decl.type])
         for pcell in PCELLS for decl in declaration(pcell).get_parameters() for value in WRONG[decl.type]]


def message(name, value, kind):
    return f"{name} is {value!r} ({type(value).__name__}); it must be {kind}"


def error_texts(layout, cell):
    return [shape.text_string for shape in cell.shapes(layout.error_layer()).each() if shape.is_text()]


# WRONG TYPES
@pytest.mark.parametrize("pcell, name, value, kind", CASES, ids=[f"{c[0]}-{c[1]}-{c[2]!r}" for c in CASES])
def test_a_wrong_type_is_refused_and_nothing_is_written(tmp_path, pcell, name, value, kind):
    with pytest.raises(ValueError) as raised:
        check(pcell, {name: value})
    assert str(raised.value) == message(name, value, kind)
    path = tmp_path / "bad.gds"
    with pytest.raises(ValueError, match=rf"^{name} is "):
        write(pcell, {name: value}, path, "bad")
    assert not path.exists()


@pytest.mark.parametrize("pcell, params, text", [
    ("Inv", {"w_n": "wide"}, "w_n is 'wide' (str); it must be a number in um"),
    ("Inv", {"f": "2"}, "f is '2' (str); it must be a whole number"),
    ("Tap", {"width": "1"}, "width is '1' (str); it must be a number in um"),
])
def test_a_string_for_a_number_reads_as_a_type_error(pcell, params, text):
    with pytest.raises(ValueError) as raised:
        check(pcell, params)
    assert str(raised.value) == text


@pytest.mark.parametrize("pcell", sorted(PCELLS))
def test_every_declared_type_is_checked(pcell):
    assert all(decl.type in EXPECTED for decl in declaration(pcell).get_parameters())


def test_a_whole_number_is_a_number_in_um():
    decl = {decl.name: decl for decl in declaration("Inv").get_parameters()}["w_n"]
    check_type(decl, 1)
    check_type(decl, 0.9)


# UNKNOWN NAMES
@pytest.mark.parametrize("pcell", sorted(PCELLS))
def test_an_unknown_name_is_refused_and_nothing_is_written(tmp_path, pcell):
    path = tmp_path / "bad.gds"
    with pytest.raises(ValueError, match=rf"^fingers: no such parameter of {pcell} \(it has "):
        write(pcell, {"fingers": 2}, path, "bad")
    assert not path.exists()


def test_an_unknown_name_is_named_before_a_wrong_type():
    with pytest.raises(ValueError, match=r"^fingers: no such parameter"):
        check("Inv", {"fingers": 2, "f": "2"})


# EDITOR
def test_the_editor_call_raises_for_a_bad_value_and_keeps_a_good_one():
    # KLayout's parameter page calls coerce_parameters and shows what it raises.
    decl = declaration("Inv")
    layout = db.Layout()
    assert decl.coerce_parameters(layout, [2, 0.9, 1.24]) == [2, 0.9, 1.24]
    with pytest.raises(ValueError, match=r"^f is 0\b"):
        decl.coerce_parameters(layout, [0, 0.9, 1.24])
    with pytest.raises(ValueError, match=re.escape(message("w_n", "wide", "a number in um"))):
        decl.coerce_parameters(layout, [1, "wide", 1.24])


# KLAYOUT'S create_cell, AS IT IS
@pytest.mark.parametrize("params, text", [
    ({"f": 0}, "ValueError: f is 0"),
    ({"w_n": "wide"}, "ValueError: " + message("w_n", "wide", "a number in um")),
])
def test_create_cell_does_not_raise_for_a_bad_value(tmp_path, capfd, params, text):
    # This records KLayout's behaviour so that an upgrade which changes it fails here; stave.library.check() is the guard.
    layout = db.Layout()
    cell = layout.create_cell("Inv", "STAVE", params)
    assert cell is not None
    assert cell.name == ""
    assert layout.layer_infos() == []
    texts = error_texts(layout, cell)
    assert len(texts) == 1 and texts[0].startswith(text)
    assert f"ERROR: {text}" in capfd.readouterr().err

    path = tmp_path / "bad.gds"
    layout.write(str(path))
    assert path.exists()
    with pytest.raises(RuntimeError, match="Empty cell name"):
        db.Layout().read(str(path))

    with pytest.raises(ValueError):
        check("Inv", params)


def test_create_cell_drops_an_unknown_name_and_draws_the_default():
    layout = db.Layout()
    cell = layout.create_cell("Inv", "STAVE", {"fingers": 2})
    default = layout.create_cell("Inv", "STAVE", {})
    assert cell.cell_index() == default.cell_index()
    assert cell.pcell_parameters_by_name() == {decl.name: decl.default for decl in declaration("Inv").get_parameters()}
    assert not error_texts(layout, cell)
    with pytest.raises(ValueError, match=r"^fingers: "):
        check("Inv", {"fingers": 2})
