import json
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from stave.char import cells, mapped
from stave.char.figures import condition, index, interpolate, values

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests/cases/mapped/maj3.yosys.json"
NAME = "mapped_maj3"

# Port orders unlike the Liberty's, so that only the extracted order can place the nets
EXTRACTED = {
    "sg13g2_nand2_1": ".subckt sg13g2_nand2_1 VSS B Y A VDD\n.ends sg13g2_nand2_1\n",
    "sg13g2_o21ai_1": ".subckt sg13g2_o21ai_1 A2 Y VDD B1 VSS A1\n.ends sg13g2_o21ai_1\n",
}


@pytest.fixture(scope="module")
def kit():
    return parse_liberty(cells.kit_liberty("typ_1p20V_25C").read_text())


def extracted(folder, names=tuple(EXTRACTED)):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / f"{name}.spice").write_text(f"* {name}, a stand-in for the test\n{EXTRACTED[name]}")
    return folder


def changed(tmp_path, change):
    data = json.loads(FIXTURE.read_text())
    change(data["modules"]["maj3"]["cells"])
    path = tmp_path / "changed.json"
    path.write_text(json.dumps(data))
    return mapped.read_netlist(path, NAME)


def by_type(cells_found, kind):
    return [cell for cell in cells_found.values() if cell["type"] == kind]


# COMPOSITE NETLIST

def test_composite_instantiates_each_cell_in_its_extracted_port_order(tmp_path, kit):
    mapping = mapped.read_netlist(FIXTURE, NAME)
    assert mapping.cells() == ["sg13g2_nand2_1", "sg13g2_o21ai_1"]
    text = mapped.composite(mapping, mapped.cell_pins(kit, mapping), extracted(tmp_path / "extracted"))
    body = text[text.index(f".subckt {NAME}"):].splitlines()
    assert body == [
        ".subckt mapped_maj3 Y A B C VDD VSS",
        "X1 VSS C n1 A VDD sg13g2_nand2_1",
        "X2 C n2 VDD B VSS A sg13g2_o21ai_1",
        "X3 VSS n2 Y n1 VDD sg13g2_nand2_1",
        ".ends mapped_maj3",
    ]
    assert text.count(".subckt sg13g2_nand2_1 ") == 1 and text.count(".subckt sg13g2_o21ai_1 ") == 1
    netlist = tmp_path / f"{NAME}.spice"
    netlist.write_text(text)
    cell = cells.make_cell(NAME, netlist, mapping.output, mapping.inputs, mapping.function, 23.5872, kit=True)
    assert cell.ports == ["Y", "A", "B", "C", "VDD", "VSS"]
    assert {sense for _, _, sense in cell.arcs()} == {"positive_unate"}


def test_a_missing_extracted_netlist_fails(tmp_path, kit):
    mapping = mapped.read_netlist(FIXTURE, NAME)
    folder = extracted(tmp_path / "extracted", names=["sg13g2_nand2_1"])
    with pytest.raises(mapped.MappingError, match="no extracted netlist .*sg13g2_o21ai_1.spice"):
        mapped.composite(mapping, mapped.cell_pins(kit, mapping), folder)


def test_area_is_the_sum_of_the_kit_cells(tmp_path):
    mapping = mapped.read_netlist(FIXTURE, NAME)
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO sg13g2_nand2_1\n  SIZE 1.92 BY 3.78 ;\nEND sg13g2_nand2_1\n"
                   "MACRO sg13g2_o21ai_1\n  SIZE 2.4 BY 3.78 ;\nEND sg13g2_o21ai_1\n")
    assert mapped.area(mapping, lef) == pytest.approx(2 * 7.2576 + 9.072)
    assert mapped.area(mapping) == pytest.approx(23.5872)
    lef.write_text("MACRO sg13g2_nand2_1\n  SIZE 1.92 BY 3.78 ;\nEND sg13g2_nand2_1\n")
    with pytest.raises(mapped.MappingError, match="no MACRO sg13g2_o21ai_1"):
        mapped.area(mapping, lef)


# FUNCTION CHECK

def test_the_fixture_computes_the_majority(kit):
    mapping = mapped.read_netlist(FIXTURE, NAME)
    mapped.check_function(mapping, mapped.cell_pins(kit, mapping))


def test_a_swapped_input_fails_the_function_check(tmp_path, kit):
    def swap(found):
        pins = by_type(found, "sg13g2_o21ai_1")[0]["connections"]
        pins["A2"], pins["B1"] = pins["B1"], pins["A2"]
    mapping = changed(tmp_path, swap)
    with pytest.raises(mapped.MappingError, match="the mapped netlist gives Y="):
        mapped.check_function(mapping, mapped.cell_pins(kit, mapping))


def test_a_missing_cell_fails_the_function_check(tmp_path, kit):
    def drop(found):
        first = next(name for name, cell in found.items() if cell["type"] == "sg13g2_nand2_1")
        del found[first]
    mapping = changed(tmp_path, drop)
    with pytest.raises(mapped.MappingError, match="nothing drives"):
        mapped.check_function(mapping, mapped.cell_pins(kit, mapping))


def test_a_cell_outside_the_kit_fails(tmp_path, kit):
    def rename(found):
        by_type(found, "sg13g2_o21ai_1")[0]["type"] = "nokit_o21ai_1"
    mapping = changed(tmp_path, rename)
    with pytest.raises(mapped.MappingError, match="nokit_o21ai_1: not once in the kit's Liberty"):
        mapped.cell_pins(kit, mapping)


# YOSYS

def test_a_missing_yosys_fails_with_a_message(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(mapped.MappingError, match="yosys is not on PATH"):
        mapped.synthesise(NAME, tmp_path / "out")


def test_a_failing_yosys_fails_with_its_error(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "yosys"
    fake.write_text("#!/bin/sh\necho 'ERROR: planted failure'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_folder))
    with pytest.raises(mapped.MappingError, match=r"exited with 1 \(ERROR: planted failure\)"):
        mapped.synthesise(NAME, tmp_path / "out")


def test_yosys_maps_the_majority_onto_kit_cells(tmp_path, kit):
    mapping = mapped.mapped(NAME, tmp_path, kit)
    assert mapping.counts() == {"sg13g2_nand2_1": 2, "sg13g2_o21ai_1": 1}
    cell = mapped.composite_cell(NAME, kit, extracted(tmp_path / "extracted"), tmp_path / "out")
    assert cell.kit and cell.area_um2 == pytest.approx(23.5872)
    assert json.loads((tmp_path / "out" / f"{NAME}.json").read_text())["generator"] == mapped.GENERATOR


def test_list_names_the_kit_cells_of_the_mapping():
    done = subprocess.run([sys.executable, "-m", "stave.char", "--list"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    names = done.stdout.split()
    assert "sg13g2_o21ai_1" in names and NAME not in names
    assert len(names) == len(set(names))


# KIT LIBERTY TIMING

def test_a_path_adds_its_stages_at_the_inner_load(kit):
    timed = mapped.Timed(mapped.read_netlist(FIXTURE, NAME), kit)

    # B rising with A=1, C=0: the o21ai falls into the second nand2's B pin, which rises Y.
    def unconditional(cell, related):
        pin = next(each for each in cells.only(kit, "cell", cell).get_groups("pin") if each["function"])
        return next(timing for timing in pin.get_groups("timing")
                    if cells.unquoted(timing["related_pin"]) == related and condition(timing) is None)

    def read(timing, table, slew, load):
        return interpolate(values(timing, table), index(timing, table, 1), index(timing, table, 2), slew, load)

    inner = float(next(pin for pin in cells.only(kit, "cell", "sg13g2_nand2_1").get_groups("pin")
                       if cells.unquoted(pin.args[0]) == "B")["fall_capacitance"])
    first = unconditional("sg13g2_o21ai_1", "B1")
    second = unconditional("sg13g2_nand2_1", "B")
    slew = read(first, "fall_transition", 0.04, inner)
    wanted = read(first, "cell_fall", 0.04, inner) + read(second, "cell_rise", slew, 0.01)
    delay, _ = timed.switch("B", {"A": 1, "C": 0}, "rise", 0.04, 0.01)
    assert delay == pytest.approx(wanted)
    assert timed.area_um2() == pytest.approx(23.5872)
