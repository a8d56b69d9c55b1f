import json
import os
import shutil
import stat
from pathlib import Path

import pytest

from stave.char import cells, deck, figures, logic, run, tables

CASES = Path(__file__).resolve().parent / "cases"
CHAR = CASES / "char/typ_1p20V_25C"
TYP = cells.Corner("typ_1p20V_25C", "tt", 1.2, 25)
POINTS = len(deck.SLEWS_NS) * len(deck.LOADS_PF)


# LOGIC

def test_function_reads_verilog_and_liberty_alike():
    verilog = logic.Function("~((A1&A2)|B)")
    liberty = logic.Function("!((A1*A2)+B)")
    for state in logic.states(["A1", "A2", "B"]):
        assert verilog(state) == liberty(state) == (0 if (state["A1"] and state["A2"]) or state["B"] else 1)
    assert verilog.liberty() == "!((A1&A2)|B)"


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A $ B", "A B"])
def test_garbled_function_fails(text):
    with pytest.raises(ValueError):
        logic.Function(text)


def test_side_states_of_aoi21():
    function = logic.Function("!((A1&A2)|B)")
    found = logic.side_states(function, ["A1", "A2", "B"], "B")
    assert [state for state, _ in found] == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert {sense for _, sense in found} == {"negative_unate"}
    assert logic.side_states(function, ["A1", "A2", "B"], "A1") == [({"A2": 1, "B": 0}, "negative_unate")]
    assert logic.side_states(logic.Function("A&B"), ["A", "B"], "A") == [({"B": 1}, "positive_unate")]


# CELLS

def test_cell_needs_ports_that_match_its_pins(tmp_path):
    netlist = tmp_path / "stave_inv_1.spice"
    netlist.write_text(".subckt stave_inv_1 Y A VDD VSS\n.ends\n")
    cell = cells.make_cell("stave_inv_1", netlist, "Y", ["A"], logic.Function("!A"), 5.4432, kit=False)
    assert cell.arcs() == [("A", {}, "negative_unate")]
    with pytest.raises(ValueError, match="do not match"):
        cells.make_cell("stave_inv_1", netlist, "Y", ["A", "B"], logic.Function("!(A&B)"), 5.4432, kit=False)
    netlist.write_text(".subckt stave_inv_1 Y A VDD\n.ends\n")
    with pytest.raises(ValueError, match="do not match"):
        cells.make_cell("stave_inv_1", netlist, "Y", ["A"], logic.Function("!A"), 5.4432, kit=False)


def test_lef_area_and_a_macro_without_size(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO one\n  SIZE 1.44 BY 3.78 ;\nEND one\nMACRO two\n  CLASS CORE ;\nEND two\n")
    assert cells.lef_area(lef, "one") == pytest.approx(5.4432)
    with pytest.raises(ValueError, match="no SIZE"):
        cells.lef_area(lef, "two")
    with pytest.raises(ValueError, match="no MACRO"):
        cells.lef_area(lef, "three")


def test_verilog_model_with_two_assignments_fails(tmp_path):
    model = tmp_path / "x.v"
    model.write_text("module x (Y, A);\n  output Y;\n  input A;\n  assign Y = ~A;\n  assign Y = A;\nendmodule\n")
    with pytest.raises(ValueError, match="one assign"):
        cells.verilog_function(model, "x")


# DECK

def test_ramp_spans_the_slew_over_sixty_percent():
    ramp, settle, step = deck.point(0.0186, 0.001)
    assert ramp == pytest.approx(0.031)
    assert step == pytest.approx((0.02 + 8.0 * 0.001) / 20)
    assert deck.point(0.0186, 0.0)[2] == pytest.approx(0.001)
    ramp, settle, step = deck.point(2.5074, 0.3)
    assert ramp == pytest.approx(4.179)
    assert settle > 6 * 8.0 * 0.3
    assert step == pytest.approx(0.05)


def test_arc_deck_measures_the_output_edge_of_the_sense():
    cell = cells.Cell("stave_nand2_1", ["Y", "A", "B", "VDD", "VSS"], ["A", "B"], "Y", logic.Function("!(A&B)"),
                      7.2576, Path("stave_nand2_1.spice"))
    text, edges = deck.arc(cell, TYP, "A", {"B": 1}, "negative_unate")
    assert edges == {"rise": "fall", "fall": "rise"}
    assert "vb b 0 1.2" in text
    assert "meas tran rd trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1" in text
    assert "meas tran ft trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1" in text
    assert f"while k < {POINTS}" in text


def test_a_single_point_sweep_gives_ngspice_a_vector_to_index():
    cell = cells.Cell("stave_inv_1", ["Y", "A", "VDD", "VSS"], ["A"], "Y", logic.Function("!A"), 5.4432,
                      Path("stave_inv_1.spice"))
    text, _ = deck.arc(cell, TYP, "A", {}, "negative_unate", slews=[0.04], loads=[0.01])
    assert "while k < 1" in text
    assert "compose loads values 1.000000e-14 1.000000e-14" in text


# PARSING

def good_line(index, vdd=1.2):
    # input rise then fall of an inverter: output falls to 0, then rises to vdd
    return f"stave {index} 2e-11 1e-11 1e-16 5e-15 -4e-15 0.0 3e-11 2e-11 -5e-15 1e-16 4e-15 {vdd}"


def log(lines):
    return "\n".join(["Circuit: * test", *lines, "ngspice done"])


WHERE = ("stave_inv_1", "typ_1p20V_25C", "A")
INVERTING = {"rise": "fall", "fall": "rise"}


def test_parse_arc_reads_every_point_in_ns():
    result = run.parse_arc(log(good_line(index) for index in range(POINTS)), WHERE, 1.2, INVERTING)
    assert result["edges"]["rise"]["delay"][6][6] == pytest.approx(0.02)
    assert result["edges"]["fall"]["transition"][0][1] == pytest.approx(0.02)
    assert result["edges"]["fall"]["supply_charge"][3][3] == pytest.approx(-5e-3)
    assert len(result["window_ns"]) == 7


def test_missing_point_stops_with_the_arc_named():
    lines = [good_line(index) for index in range(POINTS) if index != 17]
    with pytest.raises(run.CharError, match="stave_inv_1 typ_1p20V_25C A: no result for point 17"):
        run.parse_arc(log(lines), WHERE, 1.2, INVERTING)


def test_failed_measure_stops_with_the_arc_named():
    # ngspice's echo leaves out a vector that a failed measure never made
    lines = [good_line(index) for index in range(POINTS)]
    lines[5] = "stave 5 2e-11 1e-11 1e-16 5e-15 -4e-15 0.0 3e-11 -5e-15 1e-16 4e-15 1.2"
    with pytest.raises(run.CharError, match="stave_inv_1 typ_1p20V_25C A: expected 12 figures, read 11"):
        run.parse_arc(log(lines), WHERE, 1.2, INVERTING)


@pytest.mark.parametrize("word", ["abc", "nan", "inf"])
def test_non_numeric_figure_stops_with_the_arc_named(word):
    lines = [good_line(index) for index in range(POINTS)]
    lines[9] = lines[9].replace("2e-11", word, 1)
    with pytest.raises(run.CharError, match=f"stave_inv_1 typ_1p20V_25C A: '{word}' is not"):
        run.parse_arc(log(lines), WHERE, 1.2, INVERTING)


def test_repeated_or_unreadable_line_stops():
    lines = [good_line(index) for index in range(POINTS)] + [good_line(3)]
    with pytest.raises(run.CharError, match="repeated"):
        run.parse_arc(log(lines), WHERE, 1.2, INVERTING)
    lines = [good_line(index) for index in range(POINTS)] + ["stave x 1"]
    with pytest.raises(run.CharError, match="unreadable"):
        run.parse_arc(log(lines), WHERE, 1.2, INVERTING)


def test_output_short_of_the_rail_is_not_a_figure():
    lines = [good_line(index) for index in range(POINTS)]
    settled = 1.2 * (1 - deck.SETTLED) - 0.001
    lines[48] = lines[48].rsplit(" ", 1)[0] + f" {settled}"
    with pytest.raises(run.CharError, match="not settled"):
        run.parse_arc(log(lines), WHERE, 1.2, INVERTING)
    lines[48] = lines[48].rsplit(" ", 1)[0] + f" {settled + 0.002}"
    run.parse_arc(log(lines), WHERE, 1.2, INVERTING)


# WHOLE RUNS WITH A STAND-IN SIMULATOR

def fake_ngspice(folder, body):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


def inverter(tmp_path):
    netlist = tmp_path / "stave_inv_1.spice"
    netlist.write_text(".subckt stave_inv_1 Y A VDD VSS\n.ends\n")
    return cells.Cell("stave_inv_1", ["Y", "A", "VDD", "VSS"], ["A"], "Y", logic.Function("!A"), 5.4432, netlist)


@pytest.mark.parametrize("body, message", [
    ("exit 0", "no result for point 0"),
    ("i=0; while [ $i -lt 49 ]; do echo \"stave $i 2e-11 1e-11 1e-16 5e-15 -4e-15 0.0 3e-11 -5e-15 1e-16 4e-15 1.2\"; "
     "i=$((i+1)); done", "expected 12 figures"),
    ("i=0; while [ $i -lt 49 ]; do echo \"stave $i 2e-11 1e-11 1e-16 5e-15 -4e-15 0.0 3e-11 2e-11 -5e-15 1e-16 x 1.2\"; "
     "i=$((i+1)); done", "'x' is not a number"),
    ("exit 1", "ngspice exited with 1"),
])
def test_characterise_stops_and_keeps_no_result(tmp_path, monkeypatch, body, message):
    bin_folder = fake_ngspice(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "char"
    with pytest.raises(RuntimeError) as failure:
        run.characterise([inverter(tmp_path)], [TYP], out, jobs=1)
    assert f"stave_inv_1 typ_1p20V_25C A: {message}" in str(failure.value)
    assert not (out / "typ_1p20V_25C/stave_inv_1/cell.json").exists()
    assert not (out / "typ_1p20V_25C/stave_inv_1/A/result.json").exists()


def test_leakage_deck_sets_every_state(tmp_path):
    cell = cells.Cell("stave_nand2_1", ["Y", "A", "B", "VDD", "VSS"], ["A", "B"], "Y", logic.Function("!(A&B)"),
                      7.2576, Path("stave_nand2_1.spice"))
    text, every = deck.leakage(cell, TYP)
    assert every == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert "compose s_a values 0.000000e+00 0.000000e+00 1.200000e+00 1.200000e+00" in text
    assert "compose s_b values 0.000000e+00 1.200000e+00 0.000000e+00 1.200000e+00" in text


# TABLES

def flat(value):
    return [[value] * 2 for _ in range(2)]


def test_slowest_state_is_kept_at_each_point_in_either_order():
    slow = ("slow", [[2.0, 1.0], [1.0, 1.0]], flat(0.5), flat(7.0))
    fast = ("fast", [[1.0, 3.0], [1.0, 0.5]], flat(0.2), flat(3.0))
    for candidates in ([slow, fast], [fast, slow]):
        delay, transition, energy, picked = tables.slowest(candidates)
        assert delay == [[2.0, 3.0], [1.0, 1.0]]
        assert transition[0] == [0.5, 0.2]
        assert energy[0] == [7.0, 3.0]
        assert picked[0] == ["slow", "fast"]
        assert picked[1][1] == "slow"
    with pytest.raises(ValueError):
        tables.slowest([])


def test_aoi21_fixture_keeps_the_slowest_b_state():
    cell = tables.load_cell(CHAR / "stave_aoi21_1")
    arc = cell.arc("B")
    for edge, name in (("rise", "cell_rise"), ("fall", "cell_fall")):
        for row in range(7):
            for column in range(7):
                delays = []
                for run_name in ("B_A1-0_A2-0", "B_A1-0_A2-1", "B_A1-1_A2-0"):
                    result = json.loads((CHAR / "stave_aoi21_1" / run_name / "result.json").read_text())
                    record = next(value for value in result["edges"].values() if value["output"] == edge)
                    delays.append(record["delay"][row][column])
                assert getattr(arc, name)[row][column] == max(delays)


def test_internal_energy_by_hand():
    # output rise: 3 fC drawn from VDD, 0.5 fC returned to VSS; fall: 0.4 fC drawn, 2.9 fC returned
    # 1 fF load at 1.2 V, and a mean leakage of 10 nW over 2 ns; all in pJ
    leakage = {tables.key({"A": 0}): 5000.0, tables.key({"A": 1}): 15000.0}
    rise = {"input": "fall", "output": "rise", "supply_charge": [[-3e-3]], "ground_charge": [[0.5e-3]],
            "window_ns": [[2.0]]}
    fall = {"input": "rise", "output": "fall", "supply_charge": [[-0.4e-3]], "ground_charge": [[2.9e-3]],
            "window_ns": [[2.0]]}
    rise_energy = tables.internal_energy(rise, "A", {}, 1.2, [0.001], leakage)[0][0]
    fall_energy = tables.internal_energy(fall, "A", {}, 1.2, [0.001], leakage)[0][0]
    assert rise_energy == pytest.approx(1.2 * 3.5e-3 / 2 - 0.72e-3 - 2e-5, rel=1e-9)
    assert fall_energy == pytest.approx(1.2 * 3.3e-3 / 2 - 0.72e-3 - 2e-5, rel=1e-9)
    # the pair is the cycle's supply energy less the load's CV2
    assert rise_energy + fall_energy == pytest.approx(1.2 * 3.4e-3 - 1.44e-3 - 4e-5, rel=1e-9)


def copied(tmp_path, name="stave_inv_1"):
    target = tmp_path / name
    shutil.copytree(CHAR / name, target)
    return target


def test_missing_or_garbled_result_fails(tmp_path):
    folder = copied(tmp_path)
    (folder / "A/result.json").unlink()
    with pytest.raises(ValueError, match="stave_inv_1 typ_1p20V_25C A: no"):
        tables.load_cell(folder)
    folder = copied(tmp_path / "second")
    (folder / "leakage/result.json").write_text("{ not json")
    with pytest.raises(ValueError, match="not JSON"):
        tables.load_cell(folder)


def test_leakage_counts_the_inputs_held_high():
    # 50 pA from VDD and 25 pA from an input at 1.2 V make 90 pW; an input at 0 V delivers no power
    record = {"corner": {"vdd": 1.2}, "states": [
        {"inputs": {"A": 1, "B": 0}, "supply_current_a": -50e-12, "input_currents_a": {"A": -25e-12, "B": 7e-12}},
        {"inputs": {"A": 0, "B": 0}, "supply_current_a": -40e-12, "input_currents_a": {"A": 3e-12, "B": 3e-12}},
    ]}
    found = tables.leakage_table(record, "test")
    assert found[0][1] == pytest.approx(90.0)
    assert found[1][1] == pytest.approx(48.0)


def test_leakage_line_short_of_an_input_fails():
    every = [{"A": 0, "B": 0}, {"A": 0, "B": 1}]
    text = log(["stave 0 -4e-11 1e-12 2e-12", "stave 1 -4e-11 1e-12"])
    with pytest.raises(run.CharError, match="stave_nand2_1 typ_1p20V_25C leakage: expected 3 figures, read 2"):
        run.parse_leakage(text, ("stave_nand2_1", "typ_1p20V_25C", "leakage"), every)


def test_results_short_of_a_field_fail_with_the_folder_named(tmp_path):
    folder = copied(tmp_path)
    path = folder / "A/result.json"
    result = json.loads(path.read_text())
    del result["edges"]["rise"]["ground_charge"]
    path.write_text(json.dumps(result))
    with pytest.raises(ValueError, match="stave_inv_1: the results lack 'ground_charge'"):
        tables.load_cell(folder)


def test_leakage_that_is_no_supply_draw_fails(tmp_path):
    folder = copied(tmp_path)
    path = folder / "leakage/result.json"
    result = json.loads(path.read_text())
    result["states"][1]["supply_current_a"] = 0.0
    result["states"][1]["input_currents_a"]["A"] = 0.0
    path.write_text(json.dumps(result))
    with pytest.raises(ValueError, match="leakage in A is not a supply draw"):
        tables.load_cell(folder)


# FIGURES

def test_interpolation_by_hand_and_outside_the_grid():
    table = [[1.0, 3.0], [5.0, 11.0]]
    # a quarter along the slews, half along the loads
    assert figures.interpolate(table, [0.0, 0.4], [0.0, 0.2], 0.1, 0.1) == pytest.approx(3.5)
    assert figures.interpolate(table, [0.0, 0.4], [0.0, 0.2], 0.4, 0.0) == pytest.approx(5.0)
    with pytest.raises(ValueError, match="load 0.21"):
        figures.interpolate(table, [0.0, 0.4], [0.0, 0.2], 0.1, 0.21)
    with pytest.raises(ValueError, match="input slew -0.01"):
        figures.interpolate(table, [0.0, 0.4], [0.0, 0.2], -0.01, 0.1)


def test_extrapolation_follows_the_end_segments():
    table = [[1.0, 3.0], [5.0, 11.0], [6.0, 20.0]]
    slews, loads = [0.0, 0.4, 0.8], [0.0, 0.2]
    # a quarter below the first slew, half a step past the last load: 4 + (14 - 4) x -0.25
    assert figures.interpolate(table, slews, loads, -0.1, 0.3, extrapolate=True) == pytest.approx(1.5)
    # half a step past the last slew on the last segment, half way along the loads: 8 + (13 - 8) x 1.5
    assert figures.interpolate(table, slews, loads, 1.0, 0.1, extrapolate=True) == pytest.approx(15.5)
    assert figures.interpolate(table, slews, loads, 0.2, 0.1, extrapolate=True) == pytest.approx(
        figures.interpolate(table, slews, loads, 0.2, 0.1))


def test_fo4_uses_four_pin_loads_and_the_other_edge_slew():
    cell = tables.load_cell(CHAR / "stave_inv_1")
    arc = cell.arc("A")
    rise, fall = figures.fo4(cell, "A")
    load = 4 * figures.pin_capacitance(cell, "A")
    rise_slew = figures.at(cell, arc, "rise_transition", cell.slews_ns[0], load)
    fall_slew = figures.at(cell, arc, "fall_transition", cell.slews_ns[0], load)
    for _ in range(figures.FO4_STEPS):
        rise_slew, fall_slew = (figures.at(cell, arc, "rise_transition", fall_slew, load),
                                figures.at(cell, arc, "fall_transition", rise_slew, load))
    assert rise == pytest.approx(figures.at(cell, arc, "cell_rise", fall_slew, load), rel=1e-3)
    assert fall == pytest.approx(figures.at(cell, arc, "cell_fall", rise_slew, load), rel=1e-3)
    assert 0.03 < fall < rise < 0.1


# A stage whose slew halves its input's, so the fixed points follow by hand: non-inverting r = 0.05 + r / 2 and
# f = 0.02 + f / 2 give 0.10 and 0.04; inverting r = 0.05 + f / 2 and f = 0.02 + r / 2 give 0.08 and 0.06.
LINEAR_STAGE = {"rise_transition": (0.05, 0.5), "fall_transition": (0.02, 0.5), "cell_rise": (0.1, 1.0), "cell_fall": (0.2, 1.0)}


@pytest.mark.parametrize("sense, expected", [("positive_unate", (0.20, 0.24)), ("negative_unate", (0.16, 0.28))])
def test_a_settled_stage_is_driven_by_the_same_edge_or_the_other(sense, expected):
    def timing(name, slew):
        offset, gain = LINEAR_STAGE[name]
        return offset + gain * slew
    assert figures.settled_stage(timing, sense, 0.0186) == pytest.approx(expected, abs=1e-6)
