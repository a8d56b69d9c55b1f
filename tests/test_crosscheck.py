import dataclasses
from pathlib import Path

import pytest
import test_dff

from stave.char import crosscheck, figures, tables
from stave.char.cells import corners, make_cell
from stave.char.crosscheck import (CLOCK_Q_TOLERANCE, DELAY_TOLERANCE, FO4_TOLERANCE, SETUP_TOLERANCE,
                                   TRANSITION_TOLERANCE, compare)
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
    assert [row[0] for row in rows] == ["fo4_rise", "fo4_fall", "cell_rise", "cell_fall", "rise_transition",
                                        "fall_transition"]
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


# FLIP-FLOPS
@pytest.fixture
def kit_tables():
    """sg13g2_dfrbpq_1 from the kit's Liberty excerpt, standing in for its tables at the typical corner."""
    return dataclasses.replace(test_dff.kit_flop(), corner=vars(corners()[0]))


def flop_netlist(tmp_path, ports="Q CLK D RESET_B VDD VSS"):
    path = tmp_path / "sg13g2_dfrbpq_1.spice"
    path.write_text(f".subckt sg13g2_dfrbpq_1 {ports}\n.ends sg13g2_dfrbpq_1\n")
    return path


def flop_expected(data):
    arc = data.arc("CLK")
    found = {f"clock_q_{edge}": figures.at(data, arc, f"cell_{edge}", crosscheck.CLOCK_Q_SLEW_NS,
                                           crosscheck.CLOCK_Q_LOAD_PF) for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        found[f"setup_{edge}"] = figures.constraint(data.sequential.setup[edge], data.sequential.constraint_slews_ns,
                                                    crosscheck.SETUP_DATA_SLEW_NS, crosscheck.SETUP_CLOCK_SLEW_NS)
    return found


def fake_flop_runs(monkeypatch, found):
    monkeypatch.setattr(crosscheck, "clock_q", lambda flop, corner, slew, load, folder:
                        (found["clock_q_rise"], found["clock_q_fall"]))
    monkeypatch.setattr(crosscheck, "setup_search", lambda flop, corner, edge, data_slew, clock_slew, folder:
                        found[f"setup_{edge}"])


def test_the_flip_flop_points_are_grid_points_of_the_kit_tables(kit_tables):
    found = flop_expected(kit_tables)
    assert (found["clock_q_rise"], found["clock_q_fall"]) == pytest.approx((0.987326, 0.820046))
    assert (found["setup_rise"], found["setup_fall"]) == pytest.approx((0.274294, 0.291765))


def test_the_flip_flop_tolerance_catches_a_factor_of_2_and_exchanged_edges(kit_tables):
    found = flop_expected(kit_tables)
    rise, fall = found["clock_q_rise"], found["clock_q_fall"]
    with pytest.raises(ValueError, match="clock_q_rise"):
        compare("clock_q_rise", rise, fall, CLOCK_Q_TOLERANCE)
    with pytest.raises(ValueError, match="clock_q_fall"):
        compare("clock_q_fall", fall, rise, CLOCK_Q_TOLERANCE)
    for edge in ("rise", "fall"):
        setup = found[f"setup_{edge}"]
        with pytest.raises(ValueError, match="setup"):
            compare("setup", setup, setup / 2, SETUP_TOLERANCE)
        with pytest.raises(ValueError, match="setup"):
            compare("setup", setup / 2, setup, SETUP_TOLERANCE)
        compare("setup", setup, setup * (1 + 0.99 * SETUP_TOLERANCE), SETUP_TOLERANCE)


@pytest.mark.parametrize("tolerance", [CLOCK_Q_TOLERANCE, SETUP_TOLERANCE])
def test_a_flip_flop_figure_just_past_its_tolerance_fails(tolerance):
    for sign in (1, -1):
        with pytest.raises(ValueError, match="setup_fall"):
            compare("setup_fall", 0.2, 0.2 * (1 + sign * tolerance * 1.01), tolerance)
        compare("setup_fall", 0.2, 0.2 * (1 + sign * tolerance * 0.99), tolerance)


@pytest.mark.parametrize("order", [1, -1])
def test_clock_to_q_edges_just_apart_enough_pass_and_closer_fail(order):
    tolerance = CLOCK_Q_TOLERANCE
    for margin, fails in ((1.01, False), (0.99, True)):
        pair = (1.0, 1.0 - 2 * tolerance * margin)[::order]
        if fails:
            with pytest.raises(ValueError, match="cannot tell exchanged edges"):
                crosscheck.edges_apart("clock to Q", *pair, tolerance)
        else:
            crosscheck.edges_apart("clock to Q", *pair, tolerance)


def test_matching_flip_flop_runs_give_a_row_per_figure(monkeypatch, kit_tables, tmp_path):
    fake_flop_runs(monkeypatch, flop_expected(kit_tables))
    rows = crosscheck.check_flop(kit_tables, flop_netlist(tmp_path), tmp_path)
    assert [row[0] for row in rows] == ["clock_q_rise", "clock_q_fall", "setup_rise", "setup_fall"]
    assert all(row[3] == 0 and row[4] is None for row in rows)


def test_exchanged_clock_to_q_or_halved_setup_fail_the_flip_flop(monkeypatch, kit_tables, tmp_path):
    found = flop_expected(kit_tables)
    exchanged = {**found, "clock_q_rise": found["clock_q_fall"], "clock_q_fall": found["clock_q_rise"]}
    fake_flop_runs(monkeypatch, exchanged)
    failures = {row[0]: row[4] for row in crosscheck.check_flop(kit_tables, flop_netlist(tmp_path), tmp_path)}
    assert failures["clock_q_rise"] and failures["clock_q_fall"]
    assert failures["setup_rise"] is None and failures["setup_fall"] is None

    halved = {**found, "setup_rise": found["setup_rise"] / 2, "setup_fall": found["setup_fall"] / 2}
    fake_flop_runs(monkeypatch, halved)
    failures = {row[0]: row[4] for row in crosscheck.check_flop(kit_tables, flop_netlist(tmp_path), tmp_path)}
    assert failures["setup_rise"].startswith("sg13g2_dfrbpq_1 typ_1p20V_25C setup_rise:")
    assert failures["setup_fall"] and failures["clock_q_rise"] is None


def test_tables_whose_clock_to_q_edges_lie_too_close_fail(monkeypatch, kit_tables, tmp_path):
    arc = kit_tables.arc("CLK")
    close = dataclasses.replace(kit_tables, arcs=[dataclasses.replace(arc, cell_fall=arc.cell_rise)])
    fake_flop_runs(monkeypatch, flop_expected(close))
    with pytest.raises(ValueError, match="cannot tell exchanged edges"):
        crosscheck.check_flop(close, flop_netlist(tmp_path), tmp_path)


def test_a_flip_flop_point_off_the_grid_fails(monkeypatch, kit_tables, tmp_path):
    monkeypatch.setattr(crosscheck, "CLOCK_Q_LOAD_PF", 0.2)
    fake_flop_runs(monkeypatch, flop_expected(kit_tables))
    with pytest.raises(ValueError, match="load 0.2 is not on the tables' axis"):
        crosscheck.check_flop(kit_tables, flop_netlist(tmp_path), tmp_path)


def test_held_pins_are_tied_and_other_ports_fail(kit_tables, tmp_path):
    flop = crosscheck.flop_of(kit_tables, flop_netlist(tmp_path))
    assert flop.nodes == ["q", "clk", "d", "vdd", "vdd", "vss"]
    with pytest.raises(ValueError, match="netlist ports"):
        crosscheck.flop_of(kit_tables, flop_netlist(tmp_path, "Q QN CLK D RESET_B VDD VSS"))
    with pytest.raises(ValueError, match="netlist ports"):
        crosscheck.flop_of(kit_tables, flop_netlist(tmp_path, "Q CLK D VDD VSS"))


# FLIP-FLOP DECKS AND LOGS
FLOP_WHERE = ("sg13g2_dfrbpq_1", "typ_1p20V_25C", "clock to Q")


def test_the_clock_to_q_deck(kit_tables, tmp_path):
    corner = corners()[0]
    flop = crosscheck.flop_of(kit_tables, flop_netlist(tmp_path))
    lines = crosscheck.clock_q_deck(flop, corner, 0.0966, 0.3).splitlines()
    assert lines[1:1 + len(corner.models())] == corner.models()
    assert "set num_threads=1" in lines and "xdut q clk d vdd vdd vss sg13g2_dfrbpq_1" in lines
    assert "cq q 0 0.3p" in lines
    clock = next(line for line in lines if line.startswith("vclk "))
    assert "0.419500n 0 0.580500n 1.2" in clock
    assert "meas tran qr trig v(clk) val=0.6 rise=1 td=5.0n targ v(q) val=0.6 rise=1 td=5.0n" in lines
    assert lines[-3] == 'echo "stave 0 $&qr $&qf $&low $&high $&last"'


def test_ramps_start_off_the_step_grid_and_closer_edges_fail():
    # 1.0 - 0.1002 ns goes to the half step below it, and 0.2004 ns lasts 200 whole steps
    assert crosscheck.ramps("d", 1.2, 1, [1.0, 1.3], 0.2004) == (
        "vd d 0 pwl(0.000000n 1.2 0.899500n 1.2 1.099500n 0 1.199500n 0 1.399500n 1.2)")
    with pytest.raises(ValueError, match="begins before"):
        crosscheck.ramps("d", 1.2, 0, [1.0, 1.2], 0.21)
    with pytest.raises(ValueError, match="begins before"):
        crosscheck.ramps("d", 1.2, 0, [0.1], 0.21)


def test_a_clock_to_q_log_gives_both_delays_in_ns():
    assert crosscheck.parse_clock_q("stave 0 9.7E-10 8.2E-10 1E-6 1.19 2E-6\n", FLOP_WHERE, 1.2) == pytest.approx(
        (0.97, 0.82))


@pytest.mark.parametrize("log, message", [
    ("Error: measure qf failed\n", "no result"),
    ("stave 0 9.7E-10 8.2E-10 1E-6 1.19\n", "expected 5 figures"),
    ("stave 0 9.7E-10 8.2E-10 0.13 1.19 0\n", "Q is at 0.13 V before the second edge"),
    ("stave 0 9.7E-10 8.2E-10 0 1.07 0\n", "Q is at 1.07 V before the third edge"),
    ("stave 0 9.7E-10 8.2E-10 0 1.19 0.2311\n", "Q is at 0.2311 V at the end"),
    ("stave 0 -9.7E-10 8.2E-10 0 1.19 0\n", "not both positive"),
])
def test_a_clock_to_q_log_short_of_a_clean_run_fails(log, message):
    with pytest.raises(CharError, match=message):
        crosscheck.parse_clock_q(log, FLOP_WHERE, 1.2)


def test_a_setup_log_tells_capture_and_fails_between_the_rails():
    assert crosscheck.parse_setup("stave 0 1.5E-10 0.001 1.15\n", FLOP_WHERE, "rise", 1.2) == (True,
                                                                                              pytest.approx(0.15))
    assert crosscheck.parse_setup("stave 0 -2E-11 0.001 0.1\n", FLOP_WHERE, "rise", 1.2) == (False,
                                                                                             pytest.approx(-0.02))
    assert crosscheck.parse_setup("stave 0 1.5E-10 1.19 0.1\n", FLOP_WHERE, "fall", 1.2)[0] is True
    with pytest.raises(CharError, match="Q is at 1.19 V before the edge"):
        crosscheck.parse_setup("stave 0 1.5E-10 1.19 1.19\n", FLOP_WHERE, "rise", 1.2)
    with pytest.raises(CharError, match="at neither rail"):
        crosscheck.parse_setup("stave 0 1.5E-10 0.0 0.6\n", FLOP_WHERE, "rise", 1.2)
    with pytest.raises(CharError, match="expected 3 figures"):
        crosscheck.parse_setup("stave 0 0.0 1.15\n", FLOP_WHERE, "rise", 1.2)


def fake_setup_runs(monkeypatch, boundary, shift=0.0):
    """Runs in which Q takes D whenever D leads CLK by boundary ns or more, each run shifting the lead by shift ns."""
    monkeypatch.setattr(crosscheck, "setup_deck", lambda flop, corner, edge, lead, data_slew, clock_slew: lead)
    monkeypatch.setattr(crosscheck.run, "prepare", lambda flop, folder, lead: lead + shift)
    monkeypatch.setattr(crosscheck.run, "simulated",
                        lambda lead, where: f"stave 0 {lead * 1e-9} 0.0 {1.2 if lead >= boundary else 0.0}\n")


@pytest.mark.parametrize("boundary", [0.1234, -0.2999, 0.7999])
def test_the_setup_bisection_ends_on_the_least_lead_taken(monkeypatch, boundary):
    fake_setup_runs(monkeypatch, boundary)
    flop = crosscheck.Flop("sg13g2_dfrbpq_1", Path("sg13g2_dfrbpq_1.spice"), [])
    found = crosscheck.setup_search(flop, corners()[0], "rise", 0.51636, 0.0186, "unused")
    early, late = crosscheck.SETUP_BRACKET_NS
    assert boundary <= found <= boundary + (late - early) / 2 ** crosscheck.SETUP_STEPS


def test_the_setup_bisection_returns_the_lead_as_run(monkeypatch):
    fake_setup_runs(monkeypatch, 0.1234, shift=0.0004)
    flop = crosscheck.Flop("sg13g2_dfrbpq_1", Path("sg13g2_dfrbpq_1.spice"), [])
    found = crosscheck.setup_search(flop, corners()[0], "rise", 0.51636, 0.0186, "unused")
    early, late = crosscheck.SETUP_BRACKET_NS
    assert 0.1234 <= found <= 0.1234 + (late - early) / 2 ** crosscheck.SETUP_STEPS + 0.0004


@pytest.mark.parametrize("boundary", [-0.3001, 0.8001])
def test_a_setup_outside_the_bracket_fails(monkeypatch, boundary):
    fake_setup_runs(monkeypatch, boundary)
    flop = crosscheck.Flop("sg13g2_dfrbpq_1", Path("sg13g2_dfrbpq_1.spice"), [])
    with pytest.raises(CharError, match="Q must miss D -0.3 ns ahead of CLK and take it 0.8 ns ahead"):
        crosscheck.setup_search(flop, corners()[0], "rise", 0.51636, 0.0186, "unused")
