import copy
import json
import re
from pathlib import Path

import pytest

from stave.char import cells, deck, setup_hold
from stave.char.run import CharError
from stave.char.crosscheck import judge
from stave.char.setup_hold import Point, allowance, search

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/setup_hold"
RECORD = CASES / "setup_hold.json"
REPORT = ROOT / "reports/setup_hold.md"
TYP = cells.Corner("typ_1p20V_25C", "tt", 1.2, 25)
WHERE = ("stave_dff_1", "typ_1p20V_25C", "hold D fall")
POINT = Point("typ_1p20V_25C", "hold", "fall", 0.3294, 0.3294)


# ALLOWANCE
@pytest.mark.parametrize("table, expected", [(0.1, 0.005), (-0.1, 0.005), (0.02, 0.002), (-0.02, 0.002),
                                             (0.039, 0.002), (0.041, 0.00205)])
def test_the_allowance_is_the_greater_of_five_percent_and_2_ps(table, expected):
    assert allowance(table) == pytest.approx(expected)


# VERDICT OF ONE TRIAL
@pytest.mark.parametrize("delay, settled, expected", [
    (0.10999, 0.1, True), (0.11001, 0.1, False), (None, 0.1, False), (0.0, 0.1, False), (0.05, 0.1, True)])
def test_a_trial_works_up_to_a_tenth_more_clock_to_q_than_the_settled_trial(delay, settled, expected):
    assert judge(delay, settled) is expected


# SEARCH
SETTLE = 5.0
SETTLED_NS = 0.1


def cell_with_boundary(boundary):
    """Clock to Q of a stand-in: settled above the boundary, pushed out 20 % in the 10 ps below it, lost further down."""
    def clock_q(offset):
        if offset >= boundary:
            return SETTLED_NS
        return 1.2 * SETTLED_NS if offset >= boundary - 0.01 else None
    return clock_q


@pytest.mark.parametrize("table", [0.0466, -0.03, 0.949])
@pytest.mark.parametrize("side, inside", [(1, 0.99), (1, 1.01), (-1, 0.99), (-1, 1.01)])
def test_a_boundary_just_inside_the_allowance_is_held_and_just_past_it_is_not(table, side, inside):
    boundary = table + side * inside * allowance(table)
    if side < 0:
        boundary += 1e-9  # the trial at the lower limit fails only when the boundary lies above it
    settled, high, low, held, trials = search(cell_with_boundary(boundary), table, SETTLE)
    assert held is (inside < 1)
    assert low < boundary <= high
    assert high - low <= allowance(table) / 16 + 1e-12
    assert settled == SETTLED_NS
    assert [offset for offset, _ in trials[:3]] == pytest.approx([SETTLE, table + allowance(table),
                                                                  table - allowance(table)])


@pytest.mark.parametrize("shift", [5, -5, 40, -40])
def test_a_boundary_far_from_the_table_is_found_by_widening_in_either_direction(shift):
    table = 0.05
    boundary = table + shift * allowance(table)
    _, high, low, held, _ = search(cell_with_boundary(boundary), table, SETTLE)
    assert not held
    assert low < boundary <= high and high - low <= allowance(table) / 16 + 1e-12


def test_no_boundary_within_the_widenings_fails():
    with pytest.raises(ValueError, match="no boundary within"):
        search(cell_with_boundary(-5.0), 0.05, SETTLE)


def test_a_search_that_reaches_the_settled_offset_fails():
    with pytest.raises(ValueError, match="reached the settled offset"):
        search(cell_with_boundary(0.15), 0.05, 0.2)


def test_a_settled_trial_that_does_not_take_q_fails():
    with pytest.raises(ValueError, match="settled trial"):
        search(lambda offset: None, 0.05, SETTLE)


# DECK
@pytest.mark.parametrize("kind", deck.CONSTRAINTS)
@pytest.mark.parametrize("data_slew, clock_slew", [(0.0186, 0.0186), (0.3294, 0.3294), (2.5074, 0.0186),
                                                   (0.0186, 2.5074)])
@pytest.mark.parametrize("offset", [-0.3, 0.0, 0.05, None])
def test_each_trial_meets_a_settled_cell_and_checks_q_after_the_later_ramp(kind, data_slew, clock_slew, offset):
    point = Point("typ_1p20V_25C", kind, "rise", data_slew, clock_slew)
    offset = setup_hold.settle_offset(point) if offset is None else offset
    times = setup_hold.timing(point, offset)
    pulse_end = times.clock[1][0] + times.clock[1][1]
    counted = times.clock[2]
    clock_middle = counted[0] + counted[1] / 2
    assert clock_middle == pytest.approx(times.edge_ns)
    assert counted[0] - pulse_end >= deck.SETTLE_NS - 1e-12
    ends = [start + length for start, length in times.data + [counted]]
    assert times.check_ns == pytest.approx(max(ends) + deck.CAPTURE_NS)
    moving = times.data[-1]
    middle = moving[0] + moving[1] / 2
    assert (clock_middle - middle if kind == "setup" else middle - clock_middle) == pytest.approx(offset)
    assert all(start >= pulse_end + deck.SETTLE_NS - 1e-12 for start, _ in times.data[:1])
    if kind == "hold":
        kept_end = times.data[0][0] + times.data[0][1]
        assert counted[0] - kept_end >= deck.KEPT_NS - 1e-12
        assert times.data[1][0] - kept_end >= deck.KEPT_NS - 1e-12
    assert (times.before, times.expect) == ((0, 1) if kind == "setup" else (1, 0))


def test_the_settled_trial_keeps_the_whole_d_ramp_half_a_nanosecond_from_the_clock_ramp():
    for kind in deck.CONSTRAINTS:
        point = Point("typ_1p20V_25C", kind, "fall", 0.3294, 0.0186)
        times = setup_hold.timing(point, setup_hold.settle_offset(point))
        (clock_start, clock_length), (data_start, data_length) = times.clock[2], times.data[-1]
        gap = clock_start - (data_start + data_length) if kind == "setup" else data_start - (clock_start + clock_length)
        assert gap == pytest.approx(deck.SETTLE_NS)


def test_the_deck_loads_q_with_1_ff_and_measures_from_the_counted_clock_ramp(tmp_path):
    netlist = tmp_path / "stave_dff_1.spice"
    netlist.write_text(".subckt stave_dff_1 Q CLK D VDD VSS\n.ends\n")
    flop = setup_hold.flop_of(netlist)
    text, times = setup_hold.trial_deck(flop, TYP, POINT, 0.05, 0.002)
    lines = text.splitlines()
    assert "xdut q clk d vdd vss stave_dff_1" in lines
    assert "cq q 0 0.001p" in lines
    assert f"tran 0.002n {times.check_ns + setup_hold.TAIL_NS}n 0 0.002n" in lines
    since = times.clock[-1][0]
    assert f"meas tran crossing when v(q)=0.6 rise=1 td={since}n" in lines
    assert f"meas tran after find v(q) at={times.check_ns}n" in lines
    clock = next(line for line in lines if line.startswith("vclk "))
    corners = [float(word[:-1]) for word in re.findall(r"([\d.]+n)", clock)]
    grid = setup_hold.GRID_NS
    assert all(abs(moment / grid - round(moment / grid) - 0.5) < 1e-6 or moment == 0 for moment in corners)


def test_a_missing_netlist_or_other_ports_fail(tmp_path):
    with pytest.raises(CharError, match="no extracted netlist"):
        setup_hold.flop_of(tmp_path / "stave_dff_1.spice")
    netlist = tmp_path / "stave_dff_1.spice"
    netlist.write_text(".subckt stave_dff_1 Q CLK D RESET_B VDD VSS\n.ends\n")
    with pytest.raises(CharError, match="ports"):
        setup_hold.flop_of(netlist)


# LOG OF ONE TRIAL
def trial_log(before, after, crossing):
    return f"Circuit: * test\nstave 0 {before} {after} {crossing}\nngspice done\n"


def test_a_trial_log_gives_clock_to_q_from_the_edge():
    times = setup_hold.timing(POINT, 0.05)
    # a hold of D falling keeps Q's new 1 against D's fall after the edge
    delay = setup_hold.parse_trial(trial_log(0.0, 1.2, (times.edge_ns + 0.2) * 1e-9), WHERE, 1.2, times)
    assert delay == pytest.approx(0.2)


@pytest.mark.parametrize("after, crossing", [(1.07, 3e-9), (1.2, -1)])
def test_q_away_from_the_expected_level_or_without_a_crossing_does_not_work(after, crossing):
    times = setup_hold.timing(POINT, 0.05)
    assert setup_hold.parse_trial(trial_log(0.0, after, crossing), WHERE, 1.2, times) is None


@pytest.mark.parametrize("text, message", [
    (trial_log(0.2, 1.2, 3e-9), "before the counted edge"),
    (trial_log(0.0, "x", 3e-9), "is not a number"),
    ("Circuit: * test\nngspice done\n", "no result for point 0"),
    ("Circuit: * test\nstave 0 0.0 1.2\nngspice done\n", "expected 3 figures"),
])
def test_a_garbled_missing_or_wrong_trial_log_fails(text, message):
    with pytest.raises(CharError, match=message):
        setup_hold.parse_trial(text, WHERE, 1.2, setup_hold.timing(POINT, 0.05))


# LIBERTY
def test_the_committed_liberty_gives_the_tables_at_a_grid_point():
    tables = setup_hold.liberty_tables(ROOT / "lib/stave_typ_1p20V_25C.lib")
    constraints, slews = tables
    assert slews == deck.CONSTRAINT_SLEWS_NS
    # D slew along the rows, CLK slew along the columns
    assert setup_hold.table_value(tables, Point("typ_1p20V_25C", "setup", "fall", 2.5074, 0.0186)) == \
        constraints["setup"]["fall"][6][0]
    assert setup_hold.table_value(tables, Point("typ_1p20V_25C", "hold", "rise", 0.0186, 2.5074)) == \
        constraints["hold"]["rise"][0][6]


def test_a_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(ValueError, match="no Liberty"):
        setup_hold.liberty_tables(tmp_path / "stave_typ_1p20V_25C.lib")
    garbled = tmp_path / "stave_typ_1p20V_25C.lib"
    garbled.write_text((ROOT / "lib/stave_typ_1p20V_25C.lib").read_text().replace("timing_type : hold_rising;",
                                                                                 "timing_type : hold_falling;"))
    with pytest.raises(ValueError, match="hold"):
        setup_hold.liberty_tables(garbled)
    garbled.write_text("library (x) {\n  cell (stave_dff_1) {\n")
    with pytest.raises(ValueError, match="unreadable Liberty"):
        setup_hold.liberty_tables(garbled)


def test_the_points_hold_the_five_that_the_characteriser_missed_at_20_ps():
    found = set(setup_hold.points())
    for point in [Point("typ_1p20V_25C", "hold", "fall", 0.3294, 0.3294),
                  Point("typ_1p20V_25C", "hold", "fall", 2.5074, 0.0186),
                  Point("typ_1p20V_25C", "setup", "fall", 2.5074, 0.0186),
                  Point("typ_1p20V_25C", "setup", "fall", 0.0186, 0.0186),
                  Point("slow_1p08V_125C", "hold", "fall", 0.0186, 0.0186)]:
        assert point in found


# THE HALVED STEP
@pytest.mark.parametrize("side, past, expected", [("above", False, (True, False)), ("above", True, (False, False)),
                                                  ("below", False, (True, False)), ("below", True, (True, True))])
def test_a_boundary_at_the_halved_step_just_inside_a_limit_passes_and_just_past_it_fails(side, past, expected):
    table = 0.05
    _, high, low, _, _ = search(cell_with_boundary(0.0503), table, SETTLE)
    above = high + setup_hold.TENTH * allowance(table) - (high - low)
    below = low - setup_hold.TENTH * allowance(table) + (high - low)
    # works from the boundary up, so a boundary above "above" or at or below "below" lies past its limit
    moved = {("above", False): above - 1e-9, ("above", True): above + 1e-9,
             ("below", False): below + 1e-9, ("below", True): below}[side, past]
    settled, at_above, at_below, up, down, trials = setup_hold.halved(cell_with_boundary(moved), table, SETTLE,
                                                                      high, low)
    assert (up, down) == expected
    assert (at_above, at_below) == pytest.approx((above, below))
    assert [offset for offset, _ in trials] == pytest.approx([SETTLE, above, below])


def test_a_bracket_wider_than_a_tenth_of_the_allowance_or_a_settled_trial_without_q_fails():
    with pytest.raises(ValueError, match="not within a tenth"):
        setup_hold.halved(cell_with_boundary(0.05), 0.05, SETTLE, 0.0503, 0.0500)
    with pytest.raises(ValueError, match="settled trial"):
        setup_hold.halved(lambda offset: None, 0.05, SETTLE, 0.05005, 0.0500)


# RECORD AND REPORT
def test_the_report_from_a_hand_made_record():
    text = setup_hold.report(setup_hold.load(RECORD), "lib/stave_CORNER.lib")
    rows = [line for line in text.splitlines() if line.startswith("| typ") or line.startswith("| slow")]
    assert len(rows) == 3
    # held: 50.0 ps against 51.0 ps; optimistic: 46.6 against 55.5; pessimistic: 950 against 841.6
    assert rows[0].endswith("| 50.0 | 2.5 | 51.0 | 100.00 / 100.00 | within a tenth | held |")
    assert rows[1].endswith("| 46.6 | 2.3 | 55.5 | 200.00 / 200.00 | within a tenth | missed, optimistic by 8.9 ps |")
    assert rows[2].endswith("| 950.0 | 47.5 | 841.6 | 100.00 / 100.00 | moved | missed, pessimistic by 108.4 ps |")
    assert text.rstrip().endswith("1 of 3 points held.")


def edited(change):
    data = json.loads(RECORD.read_text())
    change(data)
    return data


@pytest.mark.parametrize("change, message", [
    (lambda data: data["points"][0].pop("table_ns"), "lacks or garbles"),
    (lambda data: data["points"][1].pop("halved"), "lacks or garbles"),
    (lambda data: data["points"][1]["search"].update(step_ns=0.005), "lacks or garbles"),
    (lambda data: data["points"][1]["halved"].pop("below_works"), "lacks or garbles"),
    (lambda data: data["points"][2]["search"].update(works_ns=float("nan")), "not a finite number"),
    (lambda data: data["points"][2]["search"].update(fails_ns=0.9), "bracket is empty"),
    (lambda data: data["points"][2]["halved"].update(above_ns=0.8416), "inside it"),
    (lambda data: data["points"][0]["halved"].update(above_works=1), "not true or false"),
    (lambda data: data.pop("ngspice"), "no points"),
    (lambda data: data.update(points=[]), "no points"),
])
def test_a_garbled_record_fails(tmp_path, change, message):
    path = tmp_path / "setup_hold.json"
    path.write_text(json.dumps(edited(change)))
    with pytest.raises(ValueError, match=message):
        setup_hold.load(path)


def test_a_missing_or_unreadable_record_fails(tmp_path):
    with pytest.raises(ValueError, match="setup and hold record"):
        setup_hold.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(ValueError, match="setup and hold record"):
        setup_hold.load(tmp_path / "bad.json")


# THE COMMITTED REPORT
def report_rows():
    """(corner, kind, D edge, D slew, CLK slew, Liberty, allowance, simulated, halved step, verdict) of each row,
    figures in ps."""
    found = []
    for line in REPORT.read_text().splitlines():
        cells_ = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells_) != 9 or cells_[0] not in ("typ_1p20V_25C", "slow_1p08V_125C"):
            continue
        kind, edge = re.fullmatch(r"(setup|hold), D (rise|fall)", cells_[1]).groups()
        data_slew, clock_slew = (float(value) for value in cells_[2].split(" / "))
        found.append((cells_[0], kind, edge, data_slew, clock_slew, *(float(value) for value in cells_[3:6]),
                      cells_[7], cells_[8]))
    return found


def test_the_committed_report_holds_every_point_and_reads_the_committed_liberty():
    rows = report_rows()
    assert len(rows) == len(setup_hold.points())
    assert {Point(*row[:5]) for row in rows} == set(setup_hold.points())
    liberties = {}
    for corner, kind, edge, data_slew, clock_slew, table, *_ in rows:
        if corner not in liberties:
            liberties[corner] = setup_hold.liberty_tables(ROOT / f"lib/stave_{corner}.lib")
        value = setup_hold.table_value(liberties[corner], Point(corner, kind, edge, data_slew, clock_slew))
        assert table == pytest.approx(value * 1e3, abs=0.05)


def test_halving_the_time_step_moves_no_point_by_more_than_a_tenth_of_its_allowance():
    for row in report_rows():
        assert row[8] == "within a tenth", row


def test_the_committed_liberty_lies_within_its_allowance_of_the_simulation_at_every_point():
    # the middle of the last bracket may lie a sixteenth of the allowance from the trial that decided
    missed = [row for row in report_rows() if row[9] != "held" or abs(row[7] - row[5]) > row[6] * (1 + 1 / 16)]
    assert not missed, missed
