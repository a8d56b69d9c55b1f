import copy
import dataclasses
from pathlib import Path

import pytest

from stave.char import cells, crosscheck, deck, figures, tables
from stave.char.cells import corners
from stave.char.crosscheck import Row, compare
from stave.char.run import CharError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/char/typ_1p20V_25C"
TYP = "typ_1p20V_25C"
WHERE = ("sg13g2_inv_1", TYP, "FO4 chain")


@pytest.fixture(scope="module")
def inverter():
    return tables.load_cell(CASES / "sg13g2_inv_1")


@pytest.fixture(scope="module")
def flop():
    return tables.load_cell(CASES / "sg13g2_dfrbpq_1")


def row(table, simulated, tolerance):
    return Row("sg13g2_inv_1", TYP, "cell_rise", "ns", table, tolerance, simulated)


# COMPARE
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("table", [0.0819, -0.0278])
def test_a_figure_just_past_the_tolerance_fails_and_just_inside_passes(table, sign):
    assert compare(row(table, table + sign * 0.00165 * 1.01, 0.00165)).failure.startswith("sg13g2_inv_1 ")
    assert compare(row(table, table + sign * 0.00165 * 0.99, 0.00165)).failure is None


@pytest.mark.parametrize("table, simulated, tolerance", [(0.08, float("nan"), 0.001), (float("inf"), 0.08, 0.001),
                                                         (0.08, 0.08, 0.0), (0.08, 0.08, float("nan"))])
def test_a_missing_figure_or_tolerance_never_passes(table, simulated, tolerance):
    assert compare(row(table, simulated, tolerance)).failure


@pytest.mark.parametrize("order", [1, -1])
def test_edges_just_apart_enough_pass_and_closer_fail(order):
    for margin, fails in ((1.01, False), (0.99, True)):
        pair = (0.08, 0.08 - 2 * 0.00165 * margin)[::order]
        if fails:
            with pytest.raises(ValueError, match="cannot tell exchanged edges"):
                crosscheck.edges_apart("delay", *pair, 0.00165)
        else:
            crosscheck.edges_apart("delay", *pair, 0.00165)


# INTERPOLATION ERROR
def test_the_interpolation_error_of_a_parabola_is_its_bilinear_error_by_hand():
    # f = s^2 on slews 0, 1, 2 and flat in load: bilinear gives 0.5 at s = 0.5, the parabola 0.25
    slews, loads = [0.0, 1.0, 2.0], [0.0, 1.0, 2.0]
    table = [[s * s] * 3 for s in slews]
    assert crosscheck.interpolation_error(table, slews, loads, 0.5, 0.7) == pytest.approx(0.25)
    # a plane has none
    plane = [[s + 2 * l for l in loads] for s in slews]
    assert crosscheck.interpolation_error(plane, slews, loads, 1.3, 0.4) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("value, expected", [(0.1, [0, 1, 2]), (2.9, [1, 2, 3]), (1.2, [0, 1, 2]), (1.8, [1, 2, 3])])
def test_the_third_point_is_the_nearer_outer_neighbour(value, expected):
    assert crosscheck.nearest_three([0.0, 1.0, 2.0, 3.0], value) == expected


def test_an_axis_of_two_points_has_no_curvature():
    with pytest.raises(ValueError, match="no curvature"):
        crosscheck.nearest_three([0.0, 1.0], 0.5)


# INVERTER
def inverter_runs(data):
    """Second simulations that give exactly what the tables say, the coarse run 0.1 % off."""
    arc = data.arc("A")
    row, column = data.slews_ns.index(crosscheck.POINT_SLEW_NS), data.loads_pf.index(crosscheck.POINT_LOAD_PF)
    fine = {name: getattr(arc, name)[row][column]
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    fine["input_capacitance"] = figures.pin_capacitance(data, "A", ([crosscheck.POINT_SLEW_NS],
                                                                    [crosscheck.POINT_LOAD_PF]))
    fine["switching_energy"] = arc.rise_power[row][column] + arc.fall_power[row][column]
    coarse = {name: value * 1.001 for name, value in fine.items()}
    leakage = {state["A"]: (power, 0.01 * power) for state, power in data.leakage}
    return fine, coarse, leakage, figures.fo4(data, "A", (data.slews_ns, data.loads_pf))


def failures(rows):
    return {row.figure for row in rows if compare(row).failure}


def test_runs_that_match_the_tables_give_a_row_per_kind_and_pass(inverter):
    rows = crosscheck.inverter_rows(inverter, *inverter_runs(inverter))
    assert [row.figure for row in rows] == ["cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                            "input_capacitance", "switching_energy", "leakage_A0", "leakage_A1", "fo4"]
    assert failures(rows) == set()


def exchanged(data, first, second):
    arc = data.arc("A")
    return dataclasses.replace(data, arcs=[dataclasses.replace(arc, **{first: getattr(arc, second),
                                                                      second: getattr(arc, first)})])


@pytest.mark.parametrize("first, second", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")])
def test_tables_with_exchanged_edges_fail(inverter, first, second):
    runs = inverter_runs(inverter)
    assert failures(crosscheck.inverter_rows(exchanged(inverter, first, second), *runs)) == {first, second}


def doubled_capacitance(data):
    found = copy.deepcopy(data.capacitance)
    found["A"]["samples"] = [(slew, load, edge, 2 * value) for slew, load, edge, value in found["A"]["samples"]]
    return dataclasses.replace(data, capacitance=found)


def doubled_energy(data):
    arc = data.arc("A")
    twice = {name: [[2 * value for value in row] for row in getattr(arc, name)] for name in ("rise_power", "fall_power")}
    return dataclasses.replace(data, arcs=[dataclasses.replace(arc, **twice)])


def doubled_leakage(data):
    return dataclasses.replace(data, leakage=[(state, 2 * power) for state, power in data.leakage])


def doubled_delays(data):
    arc = data.arc("A")
    twice = {name: [[2 * value for value in row] for row in getattr(arc, name)] for name in ("cell_rise", "cell_fall")}
    return dataclasses.replace(data, arcs=[dataclasses.replace(arc, **twice)])


@pytest.mark.parametrize("edit, failed", [
    (doubled_capacitance, {"input_capacitance", "fo4"}),  # the FO4 load is four input capacitances
    (doubled_energy, {"switching_energy"}),
    (doubled_leakage, {"leakage_A0", "leakage_A1"}),
    (doubled_delays, {"cell_rise", "cell_fall", "fo4"}),
])
def test_tables_with_a_doubled_value_fail(inverter, edit, failed):
    runs = inverter_runs(inverter)
    assert failures(crosscheck.inverter_rows(edit(inverter), *runs)) == failed


def test_tables_whose_edges_lie_too_close_fail(inverter):
    arc = inverter.arc("A")
    close = dataclasses.replace(inverter, arcs=[dataclasses.replace(arc, cell_fall=arc.cell_rise)])
    with pytest.raises(ValueError, match="cannot tell exchanged edges"):
        crosscheck.inverter_rows(close, *inverter_runs(inverter))


def test_a_point_off_the_kit_grid_fails(monkeypatch, inverter):
    runs = inverter_runs(inverter)
    monkeypatch.setattr(crosscheck, "POINT_LOAD_PF", 0.01)
    with pytest.raises(ValueError, match="load 0.01 is not on the tables' axis"):
        crosscheck.inverter_rows(inverter, *runs)


def test_the_point_tolerances_are_steps_and_catch_the_charge_figures_step_change(inverter):
    rows = {row.figure: row for row in crosscheck.inverter_rows(inverter, *inverter_runs(inverter))}
    step = deck.point(crosscheck.POINT_SLEW_NS, crosscheck.POINT_LOAD_PF)[2] + crosscheck.FINE_STEP_NS
    assert rows["cell_rise"].tolerance == pytest.approx(0.00165) == pytest.approx(step)
    assert rows["fall_transition"].tolerance == pytest.approx(2 * step)
    capacitance = rows["input_capacitance"]
    assert capacitance.tolerance == pytest.approx(0.003 * capacitance.simulated)


def test_the_fo4_tolerance_adds_steps_and_curvature(inverter):
    table, tolerance = crosscheck.fo4_expected(inverter, "A")
    assert table == pytest.approx(sum(figures.fo4(inverter, "A", (inverter.slews_ns, inverter.loads_pf))) / 2)
    # the settled slews lie between 18.6 and 96.6 ps, whose rows take steps of up to 8.05 ps
    assert 0.00805 + crosscheck.STEP_NS < tolerance < 0.00805 + crosscheck.STEP_NS + 0.003


# POINT AND LEAKAGE LOGS
POINT_LOG = "stave 0 8.2E-11 6.8E-11 1.0E-10 7.5E-11 3.71E-15 -3.72E-15 -4.9E-14 0.001 1.199\n"


def test_a_point_log_gives_its_figures_by_hand():
    found = crosscheck.parse_point(POINT_LOG, WHERE, 1.2, 0.0234)
    assert found["cell_rise"] == pytest.approx(0.082) and found["fall_transition"] == pytest.approx(0.075)
    assert found["input_capacitance"] == pytest.approx(3.715e-3 / 1.2)
    assert found["switching_energy"] == pytest.approx(1.2 * 0.049 - 0.0234 * 1.44)  # 0.0588 - 0.0337 pJ


@pytest.mark.parametrize("log, message", [
    ("", "no result"),
    (POINT_LOG.replace(" 0.001 ", " 0.03 "), "not settled"),
    (POINT_LOG.replace(" 1.199", " 1.1"), "not settled"),
    (POINT_LOG.replace("8.2E-11", "-8.2E-11"), "not positive"),
    (POINT_LOG.replace("6.8E-11", "six"), "is not a number"),
])
def test_a_point_log_short_of_a_clean_run_fails(log, message):
    with pytest.raises(CharError, match=message):
        crosscheck.parse_point(log, WHERE, 1.2, 0.0234)


def test_a_leakage_log_gives_each_state_and_its_tolerance_by_hand():
    found = crosscheck.parse_leakage("stave 0 -3.1E-11 -4.5E-11 -2.0E-11\n", WHERE, 1.2)
    assert found[0] == pytest.approx((37.2, (3.1e-14 + 1e-12) * 1.2e12))
    assert found[1] == pytest.approx((78.0, (6.5e-14 + 2e-12) * 1.2e12))


def test_a_leakage_that_is_no_supply_draw_fails():
    with pytest.raises(CharError, match="not a supply draw"):
        crosscheck.parse_leakage("stave 0 3.1E-11 -4.5E-11 -2.0E-11\n", WHERE, 1.2)


def test_the_chain_deck_uses_the_corner_models_and_one_thread(inverter, tmp_path):
    cell = crosscheck.make_cell("sg13g2_inv_1", netlist(tmp_path), "Y", ["A"], crosscheck.Function("!A"), 5.44, True)
    lines = crosscheck.chain(cell, corners()[0]).splitlines()
    assert lines[1:1 + len(corners()[0].models())] == corners()[0].models()
    assert "set num_threads=1" in lines


def netlist(tmp_path):
    path = tmp_path / "sg13g2_inv_1.spice"
    path.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends sg13g2_inv_1\n")
    return path


def test_the_point_deck_keeps_the_characterisers_windows(tmp_path):
    cell = crosscheck.make_cell("sg13g2_inv_1", netlist(tmp_path), "Y", ["A"], crosscheck.Function("!A"), 5.44, True)
    lines = crosscheck.point_deck(cell, corners()[0], 0.0186, 0.0234, 0.0001).splitlines()
    ramp, settle, _ = deck.point(0.0186, 0.0234)
    middle = 0.1 + ramp + settle
    assert f"va a 0 pwl(0 0 0.1n 0 {0.1 + ramp}n 1.2 {middle}n 1.2 {middle + ramp}n 0)" in lines
    assert f"meas tran qa integ i(va) from=0.1n to={middle}n" in lines
    assert "tran 0.0001n" in next(line for line in lines if line.startswith("tran "))


def test_a_chain_log_gives_both_delays_in_ns():
    assert crosscheck.parse_chain("stave 0 6.1E-11 5.8E-11\n", WHERE) == pytest.approx((0.061, 0.058))


@pytest.mark.parametrize("log, message", [("", "no result"), ("stave 0 6.1E-11\n", "expected 2 figures"),
                                          ("stave 0 -6.1E-11 5.8E-11\n", "not both positive")])
def test_a_chain_log_without_two_delays_fails(log, message):
    with pytest.raises(CharError, match=message):
        crosscheck.parse_chain(log, WHERE)


# FLIP-FLOP
def boundaries(data):
    """Stand-in boundaries of each trial, half a bisection step below the tables, where the characteriser puts them."""
    return {(trial.kind, trial.edge): crosscheck.constraint_table(data, trial) - trial.bisection_step() / 2
            for trial in crosscheck.flop_trials()}


def flop_runs(data, true=None):
    true = true or data
    arc = true.arc("CLK")
    delays = [figures.at(true, arc, f"cell_{edge}", crosscheck.CLOCK_Q_SLEW_NS, crosscheck.CLOCK_Q_LOAD_PF)
              for edge in ("rise", "fall")]
    energy = figures.clock_edge_energy(true, crosscheck.ENERGY_SLEW_NS, crosscheck.ENERGY_LOAD_PF)
    found = boundaries(true)
    return delays, energy, energy * 1.001, lambda trial, value, level: value >= found[trial.kind, trial.edge]


def flop_failures(rows):
    return {row.figure for row in rows if row.failure}


def test_matching_flip_flop_runs_give_a_row_per_kind_and_pass(flop):
    rows = crosscheck.flop_rows(flop, *flop_runs(flop))
    assert [row.figure for row in rows] == ["clock_q_rise", "clock_q_fall", "clock_energy", "setup_rise", "setup_fall",
                                            "hold_rise", "hold_fall", "pulse_high", "pulse_low"]
    assert flop_failures(rows) == set()


def swapped(data, kind):
    sequential = data.sequential
    if kind == "clock_q":
        arc = data.arc("CLK")
        return dataclasses.replace(data, arcs=[dataclasses.replace(arc, cell_rise=arc.cell_fall,
                                                                   cell_fall=arc.cell_rise)])
    if kind == "pulse":
        widths = sequential.min_pulse_width
        return dataclasses.replace(data, sequential=dataclasses.replace(
            sequential, min_pulse_width={"high": widths["low"], "low": widths["high"]}))
    found = getattr(sequential, kind)
    return dataclasses.replace(data, sequential=dataclasses.replace(
        sequential, **{kind: {"rise": found["fall"], "fall": found["rise"]}}))


@pytest.mark.parametrize("kind, failed", [
    ("clock_q", {"clock_q_rise", "clock_q_fall"}),
    ("setup", {"setup_rise", "setup_fall"}),
    ("hold", {"hold_rise", "hold_fall"}),
    ("pulse", {"pulse_high", "pulse_low"}),
])
def test_flip_flop_tables_with_exchanged_edges_fail(flop, kind, failed):
    assert flop_failures(crosscheck.flop_rows(swapped(flop, kind), *flop_runs(flop))) == failed


def test_a_doubled_clock_energy_fails(flop):
    arc, sequential = flop.arc("CLK"), flop.sequential
    twice = {name: [[2 * value for value in row] for row in getattr(arc, name)] for name in ("rise_power", "fall_power")}
    power = {edge: [2 * value for value in values] for edge, values in sequential.clock_power.items()}
    doubled = dataclasses.replace(flop, arcs=[dataclasses.replace(arc, **twice)],
                                  sequential=dataclasses.replace(sequential, clock_power=power))
    assert flop_failures(crosscheck.flop_rows(doubled, *flop_runs(flop))) == {"clock_energy"}


@pytest.mark.parametrize("shift, fails", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("side", [1, -1])
def test_a_boundary_just_past_the_bracket_fails_and_just_inside_passes(shift, fails, side):
    step = 0.0034
    table = 0.0516
    # above the table the window reaches one step and one time step, below it two steps and one time step
    reach = (step if side > 0 else 2 * step) + crosscheck.FLOP_STEP_NS
    boundary = table + side * reach * shift
    found = crosscheck.bracket_row(Row(crosscheck.FLOP, TYP, "setup_rise", "ns", table, 2 * step), step,
                                   lambda value: value >= boundary)
    assert bool(found.failure) == fails


def test_the_bracket_names_both_trials_when_both_go_wrong():
    found = crosscheck.bracket_row(Row(crosscheck.FLOP, TYP, "hold_fall", "ns", 0.03, 0.007), 0.0034,
                                   lambda value: False)
    assert "failed at" in found.failure and "worked" not in found.failure
    found = crosscheck.bracket_row(Row(crosscheck.FLOP, TYP, "hold_fall", "ns", 0.03, 0.007), 0.0034,
                                   lambda value: True)
    assert "worked at" in found.failure and "failed" not in found.failure


def test_a_pulse_must_work_storing_both_levels_above_the_table(flop):
    delays, energy, coarse, works = flop_runs(flop)
    found = boundaries(flop)

    def one_level_slower(trial, value, level):
        extra = 0.01 if trial.kind == "pulse" and level == 0 else 0.0
        return value >= found[trial.kind, trial.edge] + extra
    rows = crosscheck.flop_rows(flop, delays, energy, coarse, one_level_slower)
    assert flop_failures(rows) == {"pulse_high", "pulse_low"}


def test_a_flip_flop_point_off_the_grid_fails(monkeypatch, flop):
    runs = flop_runs(flop)
    monkeypatch.setattr(crosscheck, "CONSTRAINT_CLOCK_SLEW_NS", 1.263)
    with pytest.raises(ValueError, match="constraint slew 1.263 is not on the tables' axis"):
        crosscheck.flop_rows(flop, *runs)


def flop_netlist(tmp_path, ports="Q CLK D RESET_B VDD VSS"):
    path = tmp_path / "sg13g2_dfrbpq_1.spice"
    path.write_text(f".subckt sg13g2_dfrbpq_1 {ports}\n.ends sg13g2_dfrbpq_1\n")
    return path


def test_held_pins_are_tied_and_other_ports_fail(flop, tmp_path):
    assert crosscheck.flop_of(flop, flop_netlist(tmp_path)).nodes == ["q", "clk", "d", "vdd", "vdd", "vss"]
    for ports in ("Q QN CLK D RESET_B VDD VSS", "Q CLK D VDD VSS"):
        with pytest.raises(ValueError, match="netlist ports"):
            crosscheck.flop_of(flop, flop_netlist(tmp_path, ports))


# FLIP-FLOP DECKS AND LOGS
FLOP_WHERE = ("sg13g2_dfrbpq_1", TYP, "clock to Q")


def pwl_times(lines, name):
    words = next(line for line in lines if line.startswith(f"v{name} ")).split("pwl(")[1].rstrip(")").split()
    return [float(word.rstrip("n")) for word in words[::2]], [float(word) for word in words[1::2]]


def test_the_clock_to_q_deck(flop, tmp_path):
    corner = corners()[0]
    lines = crosscheck.clock_q_deck(crosscheck.flop_of(flop, flop_netlist(tmp_path)), corner, 0.0966, 0.3).splitlines()
    assert lines[1:1 + len(corner.models())] == corner.models()
    assert "set num_threads=1" in lines and "xdut q clk d vdd vdd vss sg13g2_dfrbpq_1" in lines
    assert "cq q 0 0.3p" in lines
    assert "0.419500n 0 0.580500n 1.2" in next(line for line in lines if line.startswith("vclk "))
    assert "meas tran qr trig v(clk) val=0.6 rise=1 td=5.0n targ v(q) val=0.6 rise=1 td=5.0n" in lines


@pytest.mark.parametrize("kind, edge, expect", [("setup", "rise", 1), ("setup", "fall", 0), ("hold", "rise", 0),
                                                ("hold", "fall", 1)])
def test_a_setup_or_hold_trial_moves_d_by_its_value_from_the_counted_edge(flop, tmp_path, kind, edge, expect):
    trial = crosscheck.Trial(kind, edge, 0.0186, 0.51636)
    text, before, expected = crosscheck.trial_deck(crosscheck.flop_of(flop, flop_netlist(tmp_path)), corners()[0],
                                                   trial, 0.05, None)
    lines = text.splitlines()
    counted = crosscheck.FIRST_EDGE_NS + crosscheck.HIGH_NS + crosscheck.LOW_NS
    times, levels = pwl_times(lines, "d")
    ramp = crosscheck.ramp_of(0.0186)
    centre = (times[-2] + times[-1]) / 2
    assert centre == pytest.approx(counted - 0.05 if kind == "setup" else counted + 0.05, abs=0.001)
    assert levels[-1] == pytest.approx(1.2 * (expect if kind == "setup" else 1 - expect))
    assert times[-1] - times[-2] == pytest.approx(ramp, abs=0.001)
    assert (before, expected) == ((1 - expect, expect) if kind == "setup" else (1 - expect, expect))
    check = f"at={counted + trial.judged_after(0.05)}n"
    assert any(line.startswith("meas tran after find v(q)") and line.endswith(check) for line in lines)


@pytest.mark.parametrize("edge", ["high", "low"])
def test_a_pulse_trial_is_as_wide_as_its_value_at_half_swing(flop, tmp_path, edge):
    trial = crosscheck.Trial("pulse", edge, deck.FAST_NS, 0.0186)
    text, before, expected = crosscheck.trial_deck(crosscheck.flop_of(flop, flop_netlist(tmp_path)), corners()[0],
                                                   trial, 0.08, 1)
    times, levels = pwl_times(text.splitlines(), "clk")
    middles = [(times[k] + times[k + 1]) / 2 for k in range(1, len(times) - 1, 2)]
    assert middles[-1] - middles[-2] == pytest.approx(0.08, abs=0.001)
    assert levels[-1] == (0.0 if edge == "high" else 1.2)
    assert (before, expected) == (0, 1)


def test_the_energy_deck_counts_six_clock_edges_in_windows_of_the_characterisers_length(flop, tmp_path):
    lines = crosscheck.energy_deck(crosscheck.flop_of(flop, flop_netlist(tmp_path)), corners()[0], 0.02).splitlines()
    windows = [line for line in lines if line.startswith("meas tran s")]
    assert len(windows) == len(crosscheck.ENERGY_WINDOWS) == 6
    length = sum(deck.point(crosscheck.ENERGY_SLEW_NS, crosscheck.ENERGY_LOAD_PF)[:2])
    start, end = (float(word.split("=")[1].rstrip("n")) for word in windows[0].split()[-2:])
    assert end - start == pytest.approx(length)
    assert "tran 0.02n" in next(line for line in lines if line.startswith("tran "))


def energy_log(levels=(0, 0, 1, 1, 1, 0)):
    # VDD gives 20 fC and VSS takes 20 fC in every window: 24 fJ less the load's half CV2 on the switching rises
    return "stave 0 " + " ".join(f"-2E-14 2E-14 {1.2 * level}" for level in levels) + "\n"


def test_an_energy_log_forms_the_reports_mean_by_hand():
    switching = 0.024 - 0.001 * 1.44 / 2
    assert crosscheck.parse_energy(energy_log(), FLOP_WHERE, 1.2) == pytest.approx((switching + 0.024 + 2 * 0.024) / 4)


def test_an_energy_window_that_ends_unsettled_fails():
    with pytest.raises(CharError, match="window 2"):
        crosscheck.parse_energy(energy_log((0, 0, 0, 1, 1, 0)), FLOP_WHERE, 1.2)


def test_a_trial_log_tells_capture_and_its_clock_to_q_and_fails_on_the_wrong_start():
    assert crosscheck.parse_trial("stave 0 0.001 1.15 1.3E-10\n", FLOP_WHERE, 1.2, 0, 1) == pytest.approx(0.13)
    assert crosscheck.parse_trial("stave 0 0.001 1.15 -1\n", FLOP_WHERE, 1.2, 0, 1) == 0.0
    assert crosscheck.parse_trial("stave 0 0.001 0.9 1.3E-10\n", FLOP_WHERE, 1.2, 0, 1) is None
    with pytest.raises(CharError, match="before the edge"):
        crosscheck.parse_trial("stave 0 0.2 1.15 1.3E-10\n", FLOP_WHERE, 1.2, 0, 1)
    with pytest.raises(CharError, match="expected 3 figures"):
        crosscheck.parse_trial("stave 0 0.001 1.15\n", FLOP_WHERE, 1.2, 0, 1)


@pytest.mark.parametrize("delay, settled, works", [
    (0.10999, 0.1, True), (0.11001, 0.1, False), (0.0, 0.1, False), (None, 0.1, False), (0.5, None, True),
    (None, None, False),
])
def test_a_trial_works_by_capture_and_a_tenth_of_push_out(delay, settled, works):
    assert crosscheck.judge(delay, settled) is works


def test_a_clock_to_q_log_gives_both_delays_in_ns():
    assert crosscheck.parse_clock_q("stave 0 9.7E-10 8.2E-10 1E-6 1.19 2E-6\n", FLOP_WHERE, 1.2) == pytest.approx(
        (0.97, 0.82))


@pytest.mark.parametrize("log, message", [
    ("Error: measure qf failed\n", "no result"),
    ("stave 0 9.7E-10 8.2E-10 0.13 1.19 0\n", "Q is at 0.13 V before the second edge"),
    ("stave 0 -9.7E-10 8.2E-10 0 1.19 0\n", "not both positive"),
])
def test_a_clock_to_q_log_short_of_a_clean_run_fails(log, message):
    with pytest.raises(CharError, match=message):
        crosscheck.parse_clock_q(log, FLOP_WHERE, 1.2)


def test_sources_start_off_the_step_grid_and_closer_edges_fail():
    assert crosscheck.ramps("d", 1.2, 1, [1.0, 1.3], 0.2004) == (
        "vd d 0 pwl(0.000000n 1.2 0.899500n 1.2 1.099500n 0 1.199500n 0 1.399500n 1.2)")
    with pytest.raises(ValueError, match="begins before"):
        crosscheck.ramps("d", 1.2, 0, [1.0, 1.2], 0.21)
    with pytest.raises(ValueError, match="begins before"):
        crosscheck.source("d", 1.2, 0, [(1.0, 0.1), (1.05, 0.1)])


# COMMAND LINE
def test_a_missing_netlist_is_a_failure(tmp_path):
    rows, error = crosscheck.task((str(ROOT / "tests/cases/char"), str(tmp_path), str(tmp_path), TYP, "sg13g2_inv_1"))
    assert rows == [] and "no extracted netlist" in error


def test_missing_results_are_a_failure(tmp_path):
    netlist(tmp_path)
    rows, error = crosscheck.task((str(tmp_path), str(tmp_path), str(tmp_path), TYP, "sg13g2_inv_1"))
    assert rows == [] and error.startswith("ValueError")


# OFF THE GRID

@pytest.fixture(scope="module")
def own_flop():
    return tables.load_cell(ROOT / "tests/cases/char/flop/typ_1p20V_25C/stave_dff_1")


def off_grid_works(data, shift_steps):
    """A flip-flop whose true boundary lies shift_steps bisection steps above the table's reading."""
    found = {(trial.kind, trial.edge): crosscheck.constraint_table(data, trial) + shift_steps * trial.bisection_step()
             for trial in crosscheck.off_grid_trials()}
    return lambda trial, value, level: value >= found[trial.kind, trial.edge]


def test_the_off_grid_point_lies_between_the_constraint_slews(own_flop):
    slews = own_flop.sequential.constraint_slews_ns
    assert slews[0] < crosscheck.OFF_GRID_SLEW_NS < slews[1]
    assert [row.figure for row in crosscheck.off_grid_rows(own_flop, off_grid_works(own_flop, 0))] == [
        "setup_rise_off_grid", "setup_fall_off_grid", "hold_rise_off_grid", "hold_fall_off_grid"]


@pytest.mark.parametrize("shift, fails", [(0.99, False), (1.01, True)])
def test_a_reading_optimistic_by_just_more_than_a_bisection_step_fails(own_flop, shift, fails):
    # the time step of the trial adds 1 ps, which the shift of 1 ps more than the step uses up
    extra = crosscheck.FLOP_STEP_NS
    found = {(trial.kind, trial.edge): crosscheck.constraint_table(own_flop, trial) + shift * trial.bisection_step()
             + (extra if fails else 0.0) for trial in crosscheck.off_grid_trials()}
    rows = crosscheck.off_grid_rows(own_flop, lambda trial, value, level: value >= found[trial.kind, trial.edge])
    assert all(bool(row.failure) is fails for row in rows)


def test_a_doubled_table_reads_pessimistic_and_a_halved_setup_optimistic(own_flop):
    doubled = dataclasses.replace(own_flop.sequential, setup={edge: [[2 * value for value in row] for row in table]
                                                              for edge, table in own_flop.sequential.setup.items()})
    rows = crosscheck.off_grid_rows(dataclasses.replace(own_flop, sequential=doubled), off_grid_works(own_flop, 0))
    assert not any(row.failure for row in rows)
    halved = dataclasses.replace(own_flop.sequential, setup={edge: [[value / 2 for value in row] for row in table]
                                                             for edge, table in own_flop.sequential.setup.items()})
    rows = crosscheck.off_grid_rows(dataclasses.replace(own_flop, sequential=halved), off_grid_works(own_flop, 0))
    assert {row.figure for row in rows if row.failure} == {"setup_rise_off_grid", "setup_fall_off_grid"}


def test_an_off_grid_point_on_the_axis_fails(monkeypatch, own_flop):
    monkeypatch.setattr(crosscheck, "OFF_GRID_SLEW_NS", own_flop.sequential.constraint_slews_ns[1])
    with pytest.raises(ValueError, match="lies on the constraint axis"):
        crosscheck.off_grid_rows(own_flop, off_grid_works(own_flop, 0))


def test_a_settled_trial_that_does_not_take_q_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(crosscheck, "run_trial", lambda flop, corner, trial, value, level, folder: None)
    flop = crosscheck.Flop("stave_dff_1", tmp_path / "x.spice", [])
    works = crosscheck.trial_judge(flop, cells.Corner("typ_1p20V_25C", "tt", 1.2, 25), tmp_path)
    with pytest.raises(CharError, match="settled trial .* did not take Q in time"):
        works(crosscheck.off_grid_trials()[0], 0.05, None)


def test_each_point_runs_its_settled_trial_once(monkeypatch, tmp_path):
    calls = []

    def simulated(flop, corner, trial, value, level, folder):
        calls.append(value)
        return 0.1 if value == trial.settle_offset() else 0.105
    monkeypatch.setattr(crosscheck, "run_trial", simulated)
    flop = crosscheck.Flop("stave_dff_1", tmp_path / "x.spice", [])
    works = crosscheck.trial_judge(flop, cells.Corner("typ_1p20V_25C", "tt", 1.2, 25), tmp_path)
    trial = crosscheck.off_grid_trials()[0]
    assert works(trial, 0.05, None) and works(trial, 0.04, None)
    assert calls == [trial.settle_offset(), 0.05, 0.04]
