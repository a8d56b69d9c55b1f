import copy
import json
import os
import shutil
import stat
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from stave.char import cells, deck, liberty, logic, run, tables

CASES = Path(__file__).resolve().parent / "cases/char/flop"
LOGS = CASES / "logs"
RESULTS = CASES / "typ_1p20V_25C"
TYP = cells.Corner("typ_1p20V_25C", "tt", 1.2, 25)
WHERE = ("stave_dff_1", "typ_1p20V_25C", "CLK")
FLOP = cells.Flop("CLK", "D", {})


def flop_cell(tmp_path):
    netlist = tmp_path / "stave_dff_1.spice"
    netlist.write_text(".subckt stave_dff_1 Q CLK D VDD VSS\n.ends\n")
    return cells.make_flop("stave_dff_1", netlist, "Q", FLOP, 38.1024, kit=False)


def log_lines(name):
    return [line for line in (LOGS / name).read_text().splitlines() if line.startswith("stave")]


def log(lines):
    return "\n".join(["Circuit: * test", *lines, "ngspice done"])


# CELLS

def test_flop_model_ignores_a_specify_block(tmp_path):
    model = tmp_path / "stave_dff_1.v"
    model.write_text("module stave_dff_1 (Q, CLK, D);\n  output Q;\n  input CLK, D;\n  reg Q;\n"
                     "  always @(posedge CLK) Q <= D;\n  specify\n    (posedge CLK => (Q : D)) = (0.1, 0.1);\n"
                     "    $setup(D, posedge CLK, 0.05);\n  endspecify\nendmodule\n")
    assert cells.verilog_flop(model, "stave_dff_1") == ("Q", FLOP)


def test_flop_model_with_two_edge_blocks_or_a_swapped_pin_fails(tmp_path):
    model = tmp_path / "x.v"
    model.write_text("module x (Q, CLK, D);\n  output Q;\n  input CLK, D;\n  always @(posedge CLK) Q <= D;\n"
                     "  always @(posedge D) Q <= CLK;\nendmodule\n")
    with pytest.raises(ValueError, match="one always"):
        cells.verilog_flop(model, "x")
    model.write_text("module x (Q, CLK, D);\n  output Q;\n  input CLK, D;\n  always @(posedge CLK) Q <= E;\nendmodule\n")
    with pytest.raises(ValueError, match="stores E"):
        cells.verilog_flop(model, "x")


KIT_FLOP = """library (kit) {
  cell (dfr) {
    area : 48.9888;
    pin (Q) { direction : "output"; function : "IQ"; }
    pin (CLK) { direction : "input"; clock : true; }
    pin (D) { direction : "input"; }
    pin (RESET_B) { direction : "input"; }
    ff (IQ,IQN) { clear : "!RESET_B"; clocked_on : "CLK"; next_state : "D"; }
  }
}
"""


def test_kit_flop_holds_its_reset_inactive():
    group = cells.only(parse_liberty(KIT_FLOP), "cell", "dfr")
    assert cells.liberty_flop(group, "dfr", ["CLK", "D", "RESET_B"]) == cells.Flop("CLK", "D", {"RESET_B": 1})
    with pytest.raises(ValueError, match="not clock, data"):
        cells.liberty_flop(group, "dfr", ["CLK", "D", "RESET_B", "SCE"])


def test_flop_ports_must_match_its_pins(tmp_path):
    netlist = tmp_path / "stave_dff_1.spice"
    netlist.write_text(".subckt stave_dff_1 Q CLK D RESET_B VDD VSS\n.ends\n")
    with pytest.raises(ValueError, match="do not match"):
        cells.make_flop("stave_dff_1", netlist, "Q", FLOP, 38.1024, kit=False)


# PARSING

def test_clock_arc_log_reads_every_point():
    result = run.parse_clock_arc(log(log_lines("clock.log")), WHERE, 1.2)
    rise, fall = result["edges"]["rise"], result["edges"]["fall"]
    assert len(rise["delay"]) == 7 and all(len(row) == 7 for row in rise["delay"])
    assert 0.05 < rise["delay"][0][0] < 0.2 and 0.05 < fall["delay"][0][0] < 0.2
    assert rise["delay"][0][6] > rise["delay"][0][0]
    assert fall["settled"][3][3] < 0.02


def damaged(lines, index, edit):
    lines = list(lines)
    lines[index] = edit(lines[index])
    return lines


@pytest.mark.parametrize("name, count, parse", [
    ("clock.log", 49, lambda text: run.parse_clock_arc(text, WHERE, 1.2)),
    ("quiet.log", 7, lambda text: run.parse_quiet(text, WHERE, 1.2)),
])
def test_garbled_missing_or_short_lines_fail(name, count, parse):
    lines = log_lines(name)
    assert len(lines) == count
    parse(log(lines))
    with pytest.raises(run.CharError, match="'x' is not a number"):
        parse(log(damaged(lines, 5, lambda line: line.rsplit(" ", 1)[0] + " x")))
    with pytest.raises(run.CharError, match=f"no result for point 4 \\(1 of {count} missing\\)"):
        parse(log(lines[:4] + lines[5:]))
    with pytest.raises(run.CharError, match="figures, read"):
        parse(log(damaged(lines, 2, lambda line: line.rsplit(" ", 1)[0])))


def test_clock_arc_where_q_never_rises_is_not_a_figure():
    # field 6 is Q at the end of the rising window
    lines = damaged(log_lines("clock.log"), 10, lambda line: " ".join(
        word if position != 7 else "0.3" for position, word in enumerate(line.split())))
    with pytest.raises(run.CharError, match="Q rise ends at 0.3 V, not settled"):
        run.parse_clock_arc(log(lines), WHERE, 1.2)


def test_quiet_log_keeps_q_and_reads_the_edges():
    result = run.parse_quiet(log(log_lines("quiet.log")), WHERE, 1.2)
    assert [(event["pin"], event["edge"], event["stored"]) for event in result["events"]] == list(deck.QUIET_EVENTS)
    clock_rise = result["events"][0]
    assert all(charge < 0 for charge in clock_rise["input_charge"])
    assert len(result["window_ns"]) == 7


def setup_points():
    return deck.constraint_points("setup")


def bisection_points():
    cell = cells.Cell("stave_dff_1", ["Q", "CLK", "D", "VDD", "VSS"], ["CLK", "D"], "Q", logic.Function("IQ"),
                      38.1024, Path("stave_dff_1.spice"), flop=FLOP)
    return deck.constraint(cell, TYP, "setup", "rise")[1]


def test_setup_log_gives_a_boundary_and_a_settled_clock_to_q_per_point():
    points = bisection_points()
    found = run.parse_bisection(log(log_lines("setup_rise.log")), WHERE, 1.2, points, "setup")
    assert len(found) == 49
    for entry in found:
        assert entry["low"] < entry["failed_ns"] < entry["value_ns"] < entry["high"] < entry["settle"]
        assert entry["value_ns"] - entry["failed_ns"] == pytest.approx((entry["high"] - entry["low"]) / 2 ** entry["steps"])
        assert entry["value_ns"] - entry["failed_ns"] <= deck.RESOLUTION_NS
        assert 0.05 < entry["settled_clock_q_ns"] < 0.5


def test_every_setup_and_hold_bracket_closes_to_the_resolution_in_the_fewest_steps():
    for kind in deck.CONSTRAINTS:
        for data in deck.CONSTRAINT_SLEWS_NS:
            for clock in deck.CONSTRAINT_SLEWS_NS:
                ramps = deck.ramp(clock), deck.ramp(data)
                low, high = deck.bracket(kind, *ramps)
                steps = deck.bisections(kind, *ramps)
                assert (high - low) / 2 ** steps <= deck.RESOLUTION_NS < (high - low) / 2 ** (steps - 1)
    assert deck.bisections("pulse", 0.05, deck.FAST_NS) == deck.STEPS


def test_setup_log_garbled_missing_or_short_fails():
    points = bisection_points()
    lines = log_lines("setup_rise.log")
    assert len(lines) == sum(entry["steps"] + 1 for entry in points)
    with pytest.raises(run.CharError, match="is not a number"):
        run.parse_bisection(log(damaged(lines, 9, lambda line: line + "x")), WHERE, 1.2, points, "setup")
    with pytest.raises(run.CharError, match="no result for point 30"):
        run.parse_bisection(log(lines[:30] + lines[31:]), WHERE, 1.2, points, "setup")
    with pytest.raises(run.CharError, match="expected 5 figures, read 4"):
        run.parse_bisection(log(damaged(lines, 40, lambda line: line.rsplit(" ", 1)[0])), WHERE, 1.2, points, "setup")
    with pytest.raises(run.CharError, match="clock edge at"):
        run.parse_bisection(log(damaged(lines, 40, lambda line: line.rsplit(" ", 1)[0] + " 9.9E-09")), WHERE, 1.2,
                            points, "setup")


def test_a_setup_log_read_as_a_pulse_log_fails():
    with pytest.raises(run.CharError, match="repeated or out of range"):
        run.parse_bisection(log(log_lines("setup_rise.log")), WHERE, 1.2, bisection_points(), "pulse")


def test_leakage_log_reads_every_state_and_its_q():
    every = list(logic.states(["CLK", "D", "Q"]))
    found = run.parse_flop_leakage(log(log_lines("leakage.log")), WHERE, 1.2, every, ["CLK", "D"], "Q")
    assert [entry["inputs"] for entry in found] == every
    assert all(entry["supply_current_a"] < 0 for entry in found)
    lines = damaged(log_lines("leakage.log"), 3, lambda line: line.rsplit(" ", 1)[0] + " 0.6")
    with pytest.raises(run.CharError, match="Q at 0.6 V"):
        run.parse_flop_leakage(log(lines), WHERE, 1.2, every, ["CLK", "D"], "Q")
    with pytest.raises(run.CharError, match="expected 4 figures, read 3"):
        run.parse_flop_leakage(log(damaged(log_lines("leakage.log"), 0, lambda line: line.rsplit(" ", 1)[0])),
                               WHERE, 1.2, every, ["CLK", "D"], "Q")


# BISECTION

EDGE_NS = 1.0


def at_edge(offset):
    """Clock edge of a stand-in trial, in ns: 1 ns whatever the offset."""
    return EDGE_NS


def trials(verdicts, low=-0.4, high=0.4, expect=1.2, miss=0.0, crossing=1.1e-9):
    """Trials that follow the bisection, Q at the check being expect when captured and miss otherwise."""
    found = []
    for captured in verdicts:
        middle = (low + high) / 2
        found.append((middle * 1e-9, 1.2 - expect, expect if captured else miss, crossing if captured else -1,
                      EDGE_NS * 1e-9))
        low, high = (low, middle) if captured else (middle, high)
    return found


def test_bisection_keeps_the_last_capture_and_the_last_failure():
    works, fails, _ = run.replay(trials([True, False, True, False]), -0.4, 0.4, 0, 1, 1.2, WHERE, "point")
    assert works == pytest.approx(-0.1)
    assert fails == pytest.approx(-0.15)


@pytest.mark.parametrize("expect, level, captured", [
    (1.2, 1.2 - 0.12 + 1e-6, True), (1.2, 1.2 - 0.12 - 1e-6, False),
    (1.2, 1.2 + 0.12 - 1e-6, True), (1.2, 1.2 + 0.12 + 1e-6, False),
    (0.0, 0.12 - 1e-6, True), (0.0, 0.12 + 1e-6, False),
    (0.0, -0.12 + 1e-6, True), (0.0, -0.12 - 1e-6, False),
])
def test_capture_just_inside_and_just_past_the_limit(expect, level, captured):
    # the first trial decides; the second goes the other way so that the bracket holds a boundary
    first = (0.0, 1.2 - expect, level, 1e-9, 1e-9)
    second = ((-0.2 if captured else 0.2) * 1e-9, 1.2 - expect, (1.2 - expect) if captured else expect, 1e-9, 1e-9)
    works, fails, settled = run.replay([first, second], -0.4, 0.4, round(1 - expect / 1.2), round(expect / 1.2), 1.2,
                                       WHERE, "p")
    assert (works, fails, settled) == ((0.0, -0.2, None) if captured else (0.2, 0.0, None))


# PUSH-OUT
# The clock's half swing at 1.0 ns, the settled trial at 0.9 ns with Q crossing at 1.1 ns: 100 ps of clock to Q.

def pushed(first_delay_ps):
    """The settled trial, then a first trial at 0 ns whose clock to Q is first_delay_ps."""
    return [(0.9e-9, 0.0, 1.2, 1.1e-9, 1e-9), (0.0, 0.0, 1.2, (1.0 + first_delay_ps * 1e-3) * 1e-9, 1e-9)]


@pytest.mark.parametrize("delay_ps, works", [(109.999, True), (110.001, False)])
def test_a_trial_works_up_to_a_tenth_more_clock_to_q_than_the_settled_one(delay_ps, works):
    settled, first = pushed(delay_ps)[:2]
    # the second trial goes the other way, so that the bracket holds a boundary
    second = (-0.2e-9, 0.0, 0.0, -1.0, 1e-9) if works else (0.2e-9, 0.0, 1.2, 1.1e-9, 1e-9)
    found = run.replay([settled, first, second], -0.4, 0.4, 0, 1, 1.2, WHERE, "p", settle=0.9, edge=at_edge)
    assert found[:2] == ((0.0, -0.2) if works else (0.2, 0.0))
    assert found[2] == pytest.approx(0.1)


def test_clock_to_q_is_taken_from_each_trial_s_own_clock_edge():
    # the settled trial's edge at 2 ns with Q at 2.1 ns, the first trial's at 1 ns with Q at 1.105 ns: 105 ps works
    def edge(offset):
        return 2.0 if offset > 0.5 else 1.0
    settled = (0.9e-9, 0.0, 1.2, 2.1e-9, 2e-9)
    first = (0.0, 0.0, 1.2, 1.105e-9, 1e-9)
    second = (-0.2e-9, 0.0, 0.0, -1.0, 1e-9)
    assert run.replay([settled, first, second], -0.4, 0.4, 0, 1, 1.2, WHERE, "p", settle=0.9, edge=edge) == \
        pytest.approx((0.0, -0.2, 0.1))
    with pytest.raises(run.CharError, match="clock edge at 1 ns in the trial at 0.9 ns, not 2 ns"):
        run.replay([(0.9e-9, 0.0, 1.2, 2.1e-9, 1e-9), first, second], -0.4, 0.4, 0, 1, 1.2, WHERE, "p", settle=0.9,
                   edge=edge)


@pytest.mark.parametrize("over, works", [(0.9, True), (1.1, False)])
def test_a_clock_to_q_over_the_line_by_less_than_a_tie_works(over, works):
    # ngspice reads echoed figures a few last bits away from Python, so both judge with deck.TIE_S of slack
    settled = (0.9e-9, 0.0, 1.2, 1.1e-9, 1e-9)
    first = (0.0, 0.0, 1.2, 1e-9 + 1.1 * 0.1e-9 + over * deck.TIE_S, 1e-9)
    second = (-0.2e-9, 0.0, 0.0, -1.0, 1e-9) if works else (0.2e-9, 0.0, 1.2, 1.1e-9, 1e-9)
    found = run.replay([settled, first, second], -0.4, 0.4, 0, 1, 1.2, WHERE, "p", settle=0.9, edge=at_edge)
    assert found[:2] == ((0.0, -0.2) if works else (0.2, 0.0))


def test_a_capture_without_a_crossing_does_not_work():
    found = pushed(100)
    found[1] = (*found[1][:3], -1.0, 1e-9)
    with pytest.raises(run.CharError, match="never took 1 in time"):
        run.replay(found[:2], -0.4, 0.4, 0, 1, 1.2, WHERE, "p", settle=0.9, edge=at_edge)


def test_a_settled_trial_that_does_not_capture_or_stands_elsewhere_fails():
    found = pushed(100)
    found[0] = (0.9e-9, 0.0, 0.0, -1.0, 1e-9)
    with pytest.raises(run.CharError, match="did not take 1 in the settled trial"):
        run.replay(found, -0.4, 0.4, 0, 1, 1.2, WHERE, "p", settle=0.9, edge=at_edge)
    found = pushed(100)
    found[0] = (0.8e-9, *found[0][1:])
    with pytest.raises(run.CharError, match="settled trial at 0.8 ns, not 0.9 ns"):
        run.replay(found, -0.4, 0.4, 0, 1, 1.2, WHERE, "p", settle=0.9, edge=at_edge)


def test_every_setup_and_hold_point_settles_clear_of_both_ramps_and_beyond_its_bracket():
    for kind in deck.CONSTRAINTS:
        for data in deck.CONSTRAINT_SLEWS_NS:
            for clock in deck.CONSTRAINT_SLEWS_NS:
                clock_ramp, data_ramp = deck.ramp(clock), deck.ramp(data)
                low, high, settle = deck.search(kind, clock_ramp, data_ramp)
                assert settle - (clock_ramp + data_ramp) / 2 >= deck.SETTLE_NS - 1e-12
                assert settle > high > low
    assert deck.search("pulse", 0.05, deck.FAST_NS)[2] is None


@pytest.mark.parametrize("kind", deck.CONSTRAINTS)
@pytest.mark.parametrize("data, clock", [(0.0186, 0.0186), (2.5074, 0.0186), (0.0186, 2.5074), (2.5074, 2.5074)])
def test_every_trial_meets_a_settled_cell_and_checks_q_after_both_ramps(kind, data, clock):
    clock_ramp, data_ramp = deck.ramp(clock), deck.ramp(data)
    low, high, settle = deck.search(kind, clock_ramp, data_ramp)
    pulse_end = deck.INIT_RISE_NS + 2 * deck.FAST_NS + deck.INIT_HIGH_NS
    kept = deck.BEGIN_NS + deck.FAST_NS  # the end of the hold's step of D to the level that it keeps
    ready = max(pulse_end, kept) + deck.SETTLE_NS if kind == "setup" else kept + deck.KEPT_NS
    data_ready = ready
    for offset in (low, (low + high) / 2, high, settle):
        edge, check, stop, step = deck.trial_times(kind, clock_ramp, data_ramp, offset)
        clock_start, clock_end = edge - clock_ramp / 2, edge + clock_ramp / 2
        middle = edge - offset if kind == "setup" else edge + offset
        data_start, data_end = middle - data_ramp / 2, middle + data_ramp / 2
        assert clock_start >= ready - 1e-12 and data_start >= data_ready - 1e-12
        # no later than the rules ask: one of the two ramps starts as soon as it may
        assert min(clock_start - ready, data_start - data_ready) == pytest.approx(0.0, abs=1e-12)
        assert check == pytest.approx(max(clock_end, data_end) + deck.CAPTURE_NS)
        assert (step, stop) == pytest.approx((deck.CONSTRAINT_STEP_NS, check + 10 * deck.CONSTRAINT_STEP_NS))


def test_bracket_without_a_boundary_fails():
    with pytest.raises(run.CharError, match="never took 1 in time"):
        run.replay(trials([False] * 4), -0.4, 0.4, 0, 1, 1.2, WHERE, "point")
    with pytest.raises(run.CharError, match="boundary lies below the bracket"):
        run.replay(trials([True] * 4), -0.4, 0.4, 0, 1, 1.2, WHERE, "point")


def test_trial_off_the_bisection_or_from_the_wrong_state_fails():
    found = trials([True, False, True])
    found[2] = (found[2][0] + 1e-12, *found[2][1:])
    with pytest.raises(run.CharError, match="the bisection stood at"):
        run.replay(found, -0.4, 0.4, 0, 1, 1.2, WHERE, "point")
    found = trials([True, False, True])
    found[1] = (found[1][0], 0.5, *found[1][2:])
    with pytest.raises(run.CharError, match="Q at 0.5 V before the trial"):
        run.replay(found, -0.4, 0.4, 0, 1, 1.2, WHERE, "point")


# WORST PICK

def test_greatest_is_kept_at_each_point_in_either_order():
    first, second = [0.05, 0.30, 0.7], [0.07, 0.20, 0.7]
    for candidates in ([first, second], [second, first]):
        assert tables.greatest(candidates) == [0.07, 0.30, 0.7]
    with pytest.raises(ValueError):
        tables.greatest([])
    with pytest.raises(ValueError):
        tables.greatest([first, second[:2]])


# WHOLE RUNS WITH A STAND-IN SIMULATOR

def fake_ngspice(folder, lines):
    folder.mkdir()
    (folder / "out.txt").write_text("\n".join(lines) + "\n")
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat {folder / 'out.txt'}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


def test_a_flop_whose_q_never_captures_fails_the_run(tmp_path, monkeypatch):
    # every clock rise leaves Q where it was, so each rising window ends low
    lines = [" ".join(word if position != 7 else "1e-07" for position, word in enumerate(line.split()))
             for line in log_lines("clock.log")]
    bin_folder = fake_ngspice(tmp_path / "bin", lines)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "char"
    with pytest.raises(RuntimeError) as failure:
        run.characterise([flop_cell(tmp_path)], [TYP], out, jobs=1)
    assert "stave_dff_1 typ_1p20V_25C CLK: clock at 0.0186 ns, 0.001 pF: Q rise ends at 1e-07 V, not settled" \
        in str(failure.value)
    assert not (out / "typ_1p20V_25C/stave_dff_1/cell.json").exists()
    assert not (out / "typ_1p20V_25C/stave_dff_1/CLK/result.json").exists()


# TABLES AND LIBERTY

@pytest.fixture(scope="module")
def flop():
    return tables.load_cell(RESULTS / "stave_dff_1")


def test_flop_results_load_as_sequential_cell_data(flop):
    assert (flop.inputs, flop.output, flop.function) == (["CLK", "D"], "Q", "IQ")
    assert [(arc.pin, arc.sense) for arc in flop.arcs] == [("CLK", "non_unate")]
    assert [sorted(state) for state, _ in flop.leakage] == [["CLK", "D", "Q"]] * 8
    sequential = flop.sequential
    assert sequential.constraint_slews_ns == deck.CONSTRAINT_SLEWS_NS
    assert len(sequential.setup["rise"]) == 7 and len(sequential.hold["fall"][6]) == 7
    assert len(sequential.min_pulse_width["high"]) == 7 and len(sequential.clock_power["fall"]) == 7
    pulses = json.loads((RESULTS / "stave_dff_1/pulse_low/result.json").read_text())["points"]
    assert sequential.min_pulse_width["low"][5] == max(entry["value_ns"] for entry in pulses
                                                       if entry["clock_slew"] == 1.263)


def test_liberty_writes_and_reads_back_a_flop(flop, tmp_path):
    path = liberty.write_corner([flop], tmp_path)
    group = parse_liberty(path.read_text()).get_group("cell", "stave_dff_1")
    ff = group.get_groups("ff")[0]
    assert [str(arg) for arg in ff.args] == ["IQ", "IQN"]
    clock = group.get_group("pin", "CLK")
    assert str(clock["clock"]) == "true"
    pulse = clock.get_groups("timing")[0]
    assert pulse["timing_type"] == "min_pulse_width"
    assert pulse.get_group("rise_constraint").get_array("values").tolist() == [
        [float(liberty.number(value)) for value in flop.sequential.min_pulse_width["high"]]]
    data = group.get_group("pin", "D")
    assert sorted(str(timing["timing_type"]) for timing in data.get_groups("timing")) == ["hold_rising", "setup_rising"]
    timing = group.get_group("pin", "Q").get_groups("timing")[0]
    assert (timing["timing_type"], timing["timing_sense"]) == ("rising_edge", "non_unate")


def short_row(cell):
    cell.sequential.setup["fall"][2].pop()


def nan_hold(cell):
    cell.sequential.hold["rise"][1][1] = float("nan")


def zero_pulse(cell):
    cell.sequential.min_pulse_width["low"][0] = 0.0


def held_pin(cell):
    cell.sequential.held["RESET_B"] = 1


@pytest.mark.parametrize("edit, what", [
    (short_row, "setup fall_constraint is not a 7x7 table"),
    (nan_hold, "hold rise_constraint at [1][1]"),
    (zero_pulse, "min_pulse_width low at [0][0] is 0, not positive"),
    (held_pin, "RESET_B"),
])
def test_garbled_flop_table_fails_and_writes_nothing(flop, tmp_path, edit, what):
    edited = copy.deepcopy(flop)
    edit(edited)
    with pytest.raises(ValueError, match="stave_dff_1 typ_1p20V_25C") as error:
        liberty.write_corner([edited], tmp_path)
    assert what in str(error.value)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("before, after, what", [
    ("timing_type : setup_rising;", "timing_type : setup_falling;", "timing groups with"),
    ('next_state : "D";', 'next_state : "CLK";', "ff"),
    ("nextstate_type : \"data\";", "nextstate_type : \"load\";", "nextstate_type"),
])
def test_flop_read_back_catches_a_changed_group(flop, tmp_path, monkeypatch, before, after, what):
    written = liberty.liberty_text
    monkeypatch.setattr(liberty, "liberty_text", lambda data: written(data).replace(before, after))
    with pytest.raises(ValueError, match="stave_dff_1 typ_1p20V_25C read back") as error:
        liberty.write_corner([flop], tmp_path)
    assert what in str(error.value)
    assert not list(tmp_path.iterdir())


def test_flop_result_for_another_run_fails(tmp_path):
    folder = tmp_path / "stave_dff_1"
    shutil.copytree(RESULTS / "stave_dff_1", folder)
    path = folder / "hold_fall/result.json"
    result = json.loads(path.read_text())
    result["edge"] = "rise"
    path.write_text(json.dumps(result))
    with pytest.raises(ValueError, match="hold_fall: results are for hold rise"):
        tables.load_cell(folder)
