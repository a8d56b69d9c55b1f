import copy
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from stave.char import liberty
from stave.char.tables import load_corner

ROOT = Path(__file__).resolve().parent.parent
CORNER = "typ_1p20V_25C"
RESULTS = ROOT / "tests/cases/char" / CORNER
POINTS = [(1, 4), (5, 2)]


@pytest.fixture(scope="module")
def cells():
    return load_corner(RESULTS)


@pytest.fixture(scope="module")
def library(cells, tmp_path_factory):
    path = liberty.write_corner(cells, tmp_path_factory.mktemp("lib"))
    return parse_liberty(path.read_text())


def text(value):
    return getattr(value, "value", value)


def related(output, group, pin):
    return next(entry for entry in output.get_groups(group) if text(entry["related_pin"]) == pin)


def values(group, name):
    return group.get_group(name).get_array("values")


def raw_edge(cell, run, output_edge):
    result = json.loads((RESULTS / cell / run / "result.json").read_text())
    return next(edge for edge in result["edges"].values() if edge["output"] == output_edge)


def results_copy(tmp_path):
    char = tmp_path / "char"
    shutil.copytree(RESULTS, char / CORNER)
    return char


# FIXTURE CELLS
def test_library_holds_the_cells_in_name_order(library):
    assert text(library.args[0]) == "stave_typ_1p20V_25C"
    assert [text(cell.args[0]) for cell in library.get_groups("cell")] == ["stave_aoi21_1", "stave_inv_1"]


@pytest.mark.parametrize("cell, area, function, inputs", [
    ("stave_inv_1", 5.4432, "!A", ["A"]),
    ("stave_aoi21_1", 9.072, "!((A1&A2)|B)", ["A1", "A2", "B"]),
])
def test_cell_reads_back(library, cell, area, function, inputs):
    group = library.get_group("cell", cell)
    output = group.get_group("pin", "Y")
    assert group["area"] == area
    assert text(output["function"]) == function
    assert text(output["direction"]) == "output"
    assert [text(timing["related_pin"]) for timing in output.get_groups("timing")] == inputs
    assert [text(power["related_pin"]) for power in output.get_groups("internal_power")] == inputs
    assert {timing["timing_sense"] for timing in output.get_groups("timing")} == {"negative_unate"}
    assert all(timing["when"] is None for timing in output.get_groups("timing"))
    for pin in inputs:
        assert text(group.get_group("pin", pin)["direction"]) == "input"


@pytest.mark.parametrize("cell, pin, run", [("stave_inv_1", "A", "A"), ("stave_aoi21_1", "A2", "A2_A1-1_B-0")])
def test_tables_match_the_results(library, cells, cell, pin, run):
    output = library.get_group("cell", cell).get_group("pin", "Y")
    timing = related(output, "timing", pin)
    power = related(output, "internal_power", pin)
    data = next(item for item in cells if item.name == cell)
    arc = data.arc(pin)
    for name, axis in (("index_1", data.slews_ns), ("index_2", data.loads_pf)):
        assert timing.get_group("cell_rise").get_array(name).tolist() == [axis]
        assert power.get_group("fall_power").get_array(name).tolist() == [axis]
    for edge in ("rise", "fall"):
        raw = raw_edge(cell, run, edge)
        for i, j in POINTS:
            assert math.isclose(values(timing, f"cell_{edge}")[i][j], raw["delay"][i][j], rel_tol=1e-5)
            assert math.isclose(values(timing, f"{edge}_transition")[i][j], raw["transition"][i][j], rel_tol=1e-5)
            assert math.isclose(values(power, f"{edge}_power")[i][j], getattr(arc, f"{edge}_power")[i][j],
                                rel_tol=1e-5)


# LIMITS
def set_point(table, value):
    table[2][3] = value


def set_leakage(cell, index, value):
    cell.leakage[index] = (cell.leakage[index][0], value)


BAD = {
    "transition_zero": ("stave_inv_1", lambda cell: set_point(cell.arc("A").fall_transition, 0.0), "fall_transition"),
    "capacitance_zero": ("stave_inv_1", lambda cell: cell.capacitance["A"].update(rise=0.0), "rise_capacitance of A"),
    "capacitance_over": ("stave_aoi21_1",
                         lambda cell: cell.capacitance["B"].update(fall=liberty.MAX_PIN_CAPACITANCE_PF * 1.000001),
                         "fall_capacitance of B"),
    "range_zero": ("stave_aoi21_1", lambda cell: cell.capacitance["A1"].update(rise_range=(0.0, 0.004)),
                   "rise_capacitance_range of A1"),
    "leakage_zero": ("stave_aoi21_1", lambda cell: set_leakage(cell, 5, 0.0), "leakage when A1&!A2&B"),
    "nan": ("stave_aoi21_1", lambda cell: set_point(cell.arc("A2").cell_rise, math.nan), "cell_rise from A2"),
    "short_table": ("stave_inv_1", lambda cell: cell.arc("A").rise_power.pop(), "rise_power from A"),
    "narrow_row": ("stave_aoi21_1", lambda cell: cell.arc("B").cell_fall[3].pop(), "cell_fall from B"),
    "missing_arc": ("stave_aoi21_1", lambda cell: cell.arcs.pop(), "input B"),
    "area_zero": ("stave_inv_1", lambda cell: setattr(cell, "area_um2", 0.0), "area"),
    "other_axes": ("stave_inv_1", lambda cell: setattr(cell, "loads_pf", cell.loads_pf[:-1] + [0.4]), "axes"),
}


@pytest.mark.parametrize("case", BAD)
def test_value_past_a_limit_fails(cells, tmp_path, case):
    name, edit, what = BAD[case]
    edited = copy.deepcopy(cells)
    edit(next(cell for cell in edited if cell.name == name))
    with pytest.raises(ValueError, match=f"{name} {CORNER}") as error:
        liberty.write_corner(edited, tmp_path)
    assert what in str(error.value)
    assert not list(tmp_path.iterdir())


def test_values_at_the_limits_pass(cells, tmp_path):
    edited = copy.deepcopy(cells)
    inverter = next(cell for cell in edited if cell.name == "stave_inv_1")
    inverter.capacitance["A"].update(rise=liberty.MAX_PIN_CAPACITANCE_PF, fall_range=(1e-6, 0.0037))
    set_point(inverter.arc("A").rise_transition, 1e-6)
    set_leakage(inverter, 0, 1e-6)
    assert liberty.write_corner(edited, tmp_path).exists()


def test_failed_read_back_leaves_no_file(cells, tmp_path, monkeypatch):
    written = liberty.liberty_text
    monkeypatch.setattr(liberty, "liberty_text", lambda data: written(data).replace("area : 5.4432", "area : 5.4433"))
    with pytest.raises(ValueError, match="stave_inv_1 typ_1p20V_25C read back: area"):
        liberty.write_corner(cells, tmp_path)
    assert not list(tmp_path.iterdir())


# COMMAND LINE
def test_rebuild_is_byte_identical(tmp_path):
    char = results_copy(tmp_path)
    out = tmp_path / "lib"
    assert liberty.main(["--char", str(char), "--out", str(out)]) == 0
    first = (out / "stave_typ_1p20V_25C.lib").read_bytes()
    assert liberty.main(["--char", str(char), "--out", str(out)]) == 0
    assert (out / "stave_typ_1p20V_25C.lib").read_bytes() == first
    assert [path.name for path in out.iterdir()] == ["stave_typ_1p20V_25C.lib"]


def remove(path):
    path.unlink()


def garble(path):
    whole = path.read_text()
    path.write_text(whole[:len(whole) // 2])


def put_nan(path):
    result = json.loads(path.read_text())
    result["edges"]["rise"]["delay"][4][4] = math.nan
    path.write_text(json.dumps(result))


@pytest.mark.parametrize("damage, file, words", [
    (remove, "stave_aoi21_1/B_A1-0_A2-1/result.json", "stave_aoi21_1 typ_1p20V_25C B_A1-0_A2-1"),
    (garble, "stave_inv_1/A/result.json", "stave_inv_1 typ_1p20V_25C A"),
    (garble, "stave_inv_1/leakage/result.json", "stave_inv_1 typ_1p20V_25C leakage"),
    (put_nan, "stave_inv_1/A/result.json", "stave_inv_1 typ_1p20V_25C"),
])
def test_damaged_results_fail(tmp_path, capsys, damage, file, words):
    char = results_copy(tmp_path)
    damage(char / CORNER / file)
    out = tmp_path / "lib"
    assert liberty.main(["--char", str(char), "--out", str(out)]) == 1
    assert words in capsys.readouterr().err
    assert not out.exists() or not list(out.iterdir())


def test_command_line_exits_non_zero_on_bad_input(tmp_path):
    char = results_copy(tmp_path)
    garble(char / CORNER / "stave_aoi21_1/cell.json")
    out = tmp_path / "lib"
    done = subprocess.run([sys.executable, "-m", "stave.char.liberty", "--char", str(char), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "stave_aoi21_1" in done.stderr
    assert not out.exists() or not list(out.iterdir())
