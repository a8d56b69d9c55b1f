from pathlib import Path

import pytest

from stave.char import crosscheck, figures, tables
from stave.char.cells import corners, make_cell
from stave.char.crosscheck import DELAY_TOLERANCE, FO4_TOLERANCE, TRANSITION_TOLERANCE, compare
from stave.char.logic import Function
from stave.char.run import CharError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/char/typ_1p20V_25C/stave_inv_1"
WHERE = ("stave_inv_1", "typ_1p20V_25C", "FO4 chain")


@pytest.fixture(scope="module")
def inverter():
    return tables.load_cell(CASE)


def real_pairs(cell):
    """(figure kind, rise, fall, tolerance) read from the fixture's tables."""
    arc = cell.arc("A")
    at = {name: figures.at(cell, arc, name, crosscheck.POINT_SLEW_NS, crosscheck.POINT_LOAD_PF)
          for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    return [
        ("fo4", *figures.fo4(cell, "A"), FO4_TOLERANCE),
        ("delay", at["cell_rise"], at["cell_fall"], DELAY_TOLERANCE),
        ("transition", at["rise_transition"], at["fall_transition"], TRANSITION_TOLERANCE),
    ]


# COMPARE
@pytest.mark.parametrize("tolerance", [FO4_TOLERANCE, DELAY_TOLERANCE, TRANSITION_TOLERANCE])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_figure_just_past_the_tolerance_fails_and_just_inside_passes(tolerance, sign):
    table = 0.0583
    with pytest.raises(ValueError, match="fo4_fall"):
        compare("fo4_fall", table, table * (1 + sign * tolerance * 1.01), tolerance)
    difference = compare("fo4_fall", table, table * (1 + sign * tolerance * 0.99), tolerance)
    assert difference == pytest.approx(100 * sign * tolerance * 0.99)


@pytest.mark.parametrize("table, simulated", [(0.0, 0.05), (0.05, float("nan"))])
def test_a_zero_or_missing_figure_never_passes(table, simulated):
    with pytest.raises(ValueError, match="cell_rise"):
        compare("cell_rise", table, simulated, DELAY_TOLERANCE)


def test_exchanged_rise_and_fall_fail(inverter):
    for kind, rise, fall, tolerance in real_pairs(inverter):
        compare(f"{kind} rise", rise, rise, tolerance)
        with pytest.raises(ValueError, match=f"{kind} rise"):
            compare(f"{kind} rise", rise, fall, tolerance)
        with pytest.raises(ValueError, match=f"{kind} fall"):
            compare(f"{kind} fall", fall, rise, tolerance)


# CELL CHECK WITHOUT NGSPICE
def fake_runs(monkeypatch, inverter, exchange):
    rise, fall = figures.fo4(inverter, "A")
    arc = inverter.arc("A")
    point = {edge: (figures.at(inverter, arc, f"cell_{edge}", crosscheck.POINT_SLEW_NS, crosscheck.POINT_LOAD_PF),
                    figures.at(inverter, arc, f"{edge}_transition", crosscheck.POINT_SLEW_NS, crosscheck.POINT_LOAD_PF))
             for edge in ("rise", "fall")}
    if exchange:
        point = {"rise": point["fall"], "fall": point["rise"]}
    monkeypatch.setattr(crosscheck, "fo4_chain", lambda cell, corner, folder: (rise, fall))
    monkeypatch.setattr(crosscheck, "one_point", lambda cell, corner, folder: point)


def netlist(tmp_path):
    path = tmp_path / "stave_inv_1.spice"
    path.write_text(".subckt stave_inv_1 Y A VDD VSS\n.ends stave_inv_1\n")
    return path


def test_matching_runs_give_a_row_per_figure(monkeypatch, inverter, tmp_path):
    fake_runs(monkeypatch, inverter, exchange=False)
    rows = crosscheck.check_cell(inverter, netlist(tmp_path), tmp_path)
    assert [row[0] for row in rows] == list(crosscheck.TOLERANCES)
    assert all(row[3] == 0 and row[4] is None for row in rows)


def test_a_point_run_with_its_edges_exchanged_fails(monkeypatch, inverter, tmp_path):
    fake_runs(monkeypatch, inverter, exchange=True)
    failures = {row[0]: row[4] for row in crosscheck.check_cell(inverter, netlist(tmp_path), tmp_path)}
    assert failures["cell_rise"].startswith("stave_inv_1 typ_1p20V_25C cell_rise:")
    assert failures["cell_fall"] and failures["rise_transition"] and failures["fall_transition"]
    assert failures["fo4_rise"] is None and failures["fo4_fall"] is None


# CHAIN DECK AND ITS LOG
def test_the_chain_deck_uses_the_corner_models_and_one_thread(tmp_path):
    corner = corners()[0]
    cell = make_cell("stave_inv_1", netlist(tmp_path), "Y", ["A"], Function("!A"), 1.0, False)
    text = crosscheck.chain(cell, corner)
    lines = text.splitlines()
    assert lines[1:1 + len(corner.models())] == corner.models()
    assert "set num_threads=1" in lines
    loaded = crosscheck.LOADED * (1 + (crosscheck.FANOUT - 1) * (1 + crosscheck.FANOUT)) + 1 + crosscheck.FANOUT
    assert sum(line.startswith("x") for line in lines) == crosscheck.SHAPING + loaded
    assert f"xs{crosscheck.MEASURED} n{crosscheck.MEASURED} n{crosscheck.MEASURED - 1} vdd vss stave_inv_1" in lines


def test_a_chain_log_gives_both_delays_in_ns():
    rise, fall = crosscheck.parse_chain("stave 0 6.1E-11 6.07E-11\n", WHERE)
    assert (rise, fall) == pytest.approx((0.061, 0.0607))


@pytest.mark.parametrize("log, message", [
    ("Error: measure fd failed\n", "no result"),
    ("stave 0 6.1E-11\n", "expected 2 figures"),
    ("stave 0 6.1E-11 fd\n", "'fd' is not a number"),
    ("stave 0 6.1E-11 nan\n", "not a finite number"),
    ("stave 0 6.1E-11 -2E-12\n", "not both positive"),
])
def test_a_chain_log_without_two_delays_fails(log, message):
    with pytest.raises(CharError, match=message) as error:
        crosscheck.parse_chain(log, WHERE)
    assert "stave_inv_1" in str(error.value)
