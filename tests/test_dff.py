import dataclasses
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from stave.char import crosscheck, deck, figures, report, tables
from stave.char.cells import lef_area

ROOT = Path(__file__).resolve().parent.parent
KIT_FLOP = ROOT / "tests/fixtures/kit/sg13g2_dfrbpq_1_typ_1p20V_25C.lib"
INVERTER = ROOT / "tests/cases/char/typ_1p20V_25C/stave_inv_1"
TYP = "typ_1p20V_25C"
CELL, KIT = "stave_dff_1", "sg13g2_dfrbpq_1"
AXIS = [0.0186, 0.51636, 1.263, 2.5074]
SITE_UM = 0.48
ROW_UM = 3.78

Sequential, CellData = tables.Sequential, tables.CellData


def flat(value, rows=7, columns=7):
    return [[value] * columns for _ in range(rows)]


def flop_cell(name=CELL, kit=False, sites=18, clock_q=(0.25, 0.2), slew=(0.05, 0.04), setup=(0.06, 0.08),
              hold=(-0.02, -0.03), pulse=(0.1, 0.12), pins=(0.002, 0.0015), leakage=(100.0, 300.0),
              switching=(0.02, 0.03), held_rise=0.01, clock_fall=0.015, held=None):
    """A flip-flop whose tables are flat, so every figure of the report is one of the values given."""
    arc = tables.Arc("CLK", "non_unate", flat(clock_q[0]), flat(clock_q[1]), flat(slew[0]), flat(slew[1]),
                     flat(switching[0]), flat(switching[1]))
    sequential = Sequential("CLK", "D", held or {}, AXIS,
                            {"rise": flat(setup[0], 4, 4), "fall": flat(setup[1], 4, 4)},
                            {"rise": flat(hold[0], 4, 4), "fall": flat(hold[1], 4, 4)},
                            {"high": [pulse[0]] * 4, "low": [pulse[1]] * 4},
                            {"rise": [held_rise] * 7, "fall": [clock_fall] * 7},
                            {"rise": [0.005] * 7, "fall": [0.004] * 7})
    capacitance = {pin: {"rise": value, "fall": value, "rise_range": (value, value), "fall_range": (value, value),
                         "samples": [(slew, load, edge, value) for slew in deck.SLEWS_NS for load in deck.LOADS_PF
                                     for edge in ("rise", "fall")]}
                   for pin, value in zip(("CLK", "D"), pins)}
    states = [({"CLK": 0, "D": 0, "Q": 0}, leakage[0]), ({"CLK": 1, "D": 1, "Q": 1}, leakage[1])]
    return CellData(name, kit, {"name": TYP}, sites * SITE_UM * ROW_UM, ["CLK", "D"], "Q", "IQ", deck.SLEWS_NS,
                    deck.LOADS_PF, [arc], capacitance, states, sequential=sequential)


def kit_flop(text=None, held=None):
    library = parse_liberty(KIT_FLOP.read_text() if text is None else text)
    return figures.from_liberty_flop(library, KIT, {"name": TYP}, {"RESET_B": 1} if held is None else held)


# COMMITTED FIGURES

def lef_sites(lef, name):
    """Width of a macro in sites, from its SIZE in a LEF."""
    return round(lef_area(lef, name) / ROW_UM / SITE_UM, 6)


def part(lines, heading):
    """The lines under a markdown heading, up to the next heading of its level or above."""
    level = len(heading) - len(heading.lstrip("#"))
    if lines.count(heading) != 1:
        raise ValueError(f"'{heading}' appears {lines.count(heading)} times, not once")
    start = lines.index(heading) + 1
    for end in range(start, len(lines)):
        marks = len(lines[end]) - len(lines[end].lstrip("#"))
        if 0 < marks <= level and lines[end][marks:marks + 1] == " ":
            return lines[start:end]
    return lines[start:]


def flop_row(text, corner, label):
    """(ours, the kit's by our characteriser) of one row of the flip-flop section of the kit comparison."""
    lines = part(part(text.splitlines(), f"## {corner}"), f"### {CELL} and {KIT}")
    table = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines if line.startswith("|")]
    if not table:
        raise ValueError(f"{corner}: the {CELL} section has no table")
    header = table[0]
    columns = (CELL, f"{KIT}, our characteriser")
    if any(header.count(column) != 1 for column in columns):
        raise ValueError(f"{corner}: the {CELL} table is headed {header}")
    found = [row for row in table[2:] if row[0] == label]
    if len(found) != 1:
        raise ValueError(f"{corner}: {len(found)} rows '{label}' in the {CELL} table, not one")
    if len(found[0]) != len(header):
        raise ValueError(f"{corner}: row '{label}' has {len(found[0])} cells against {len(header)} in the header")
    return tuple(float(found[0][header.index(column)]) for column in columns)


def test_stave_dff_1_is_at_most_21_sites():
    assert lef_sites(ROOT / "lef/stave.lef", CELL) <= 21


def test_clock_to_q_is_at_most_0_9_of_the_kits_in_the_same_run():
    ours, kit = flop_row((ROOT / "reports/kit_compare.md").read_text(), TYP, "Clock to Q, worst edge (ps)")
    assert ours / kit <= 0.9


def test_lef_width_by_hand_and_a_macro_without_size(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO one\n  SIZE 10.08 BY 3.78 ;\nEND one\nMACRO two\n  SIZE 10.08 3.78 ;\nEND two\n")
    assert lef_sites(lef, "one") == pytest.approx(21)
    with pytest.raises(ValueError, match="has no SIZE"):
        lef_sites(lef, "two")
    with pytest.raises(ValueError, match="no MACRO three"):
        lef_sites(lef, "three")


def section_text(monkeypatch, ours=None):
    monkeypatch.setattr(report, "PAIRS", {CELL: KIT})
    lines = report.corner_section(TYP, {CELL: ours or flop_cell()},
                                  {KIT: flop_cell(KIT, True, 27, clock_q=(0.32, 0.3), held={"RESET_B": 1})},
                                  {KIT: kit_flop()})
    return "\n".join(["# Comparison with the kit", ""] + lines + ["## Second simulations", ""])


def test_the_row_read_back_is_the_one_written(monkeypatch):
    assert flop_row(section_text(monkeypatch), TYP, "Clock to Q, worst edge (ps)") == (250.0, 320.0)
    assert flop_row(section_text(monkeypatch), TYP, "Hold, worse D edge (ps)") == (-20.0, -20.0)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("## typ_1p20V_25C", "## slow_1p08V_125C"), "'## typ_1p20V_25C' appears 0 times"),
    (lambda text: text.replace("### stave_dff_1 and", "### stave_dff_2 and"), "appears 0 times"),
    (lambda text: text.replace("| Clock to Q, worst edge (ps) |", "| Clock to Q (ps) |"), "0 rows"),
    (lambda text: text.replace("| Clock to Q, worst edge (ps) | 250 |", "| Clock to Q, worst edge (ps) | 250 | 1 |"),
     "6 cells against 5"),
    (lambda text: text.replace("| Clock to Q, worst edge (ps) | 250 |", "| Clock to Q, worst edge (ps) | n/a |"),
     "could not convert"),
    (lambda text: text.replace("sg13g2_dfrbpq_1, our characteriser", "sg13g2_dfrbpq_1, ours"), "is headed"),
])
def test_a_missing_or_garbled_row_fails(monkeypatch, edit, message):
    text = section_text(monkeypatch)
    assert edit(text) != text
    with pytest.raises(ValueError, match=message):
        flop_row(edit(text), TYP, "Clock to Q, worst edge (ps)")


# FIGURES

def test_setup_and_hold_tables_read_d_slew_down_and_clk_slew_across_by_hand():
    table = [[0.10, 0.06, 0.0, 0.0], [0.30, 0.20, 0.0, 0.0], [0.0] * 4, [0.0] * 4]
    share = (0.04 - 0.0186) / (0.51636 - 0.0186)
    top = 0.10 + (0.06 - 0.10) * share
    bottom = 0.30 + (0.20 - 0.30) * share
    assert figures.constraint(table, AXIS, 0.04, 0.04) == pytest.approx(top + (bottom - top) * share, rel=1e-12)
    assert figures.constraint(table, AXIS, 0.51636, 0.0186) == pytest.approx(0.30)
    assert figures.constraint(table, AXIS, 0.0186, 0.51636) == pytest.approx(0.06)
    with pytest.raises(ValueError, match="D slew 0.01"):
        figures.constraint(table, AXIS, 0.01, 0.04)
    with pytest.raises(ValueError, match="CLK slew 2.6"):
        figures.constraint(table, AXIS, 0.04, 2.6)


@pytest.mark.parametrize("found, expected", [
    ({"rise": 0.1, "fall": 0.2}, ("fall", 0.2)),
    ({"fall": 0.2, "rise": 0.1}, ("fall", 0.2)),
    ({"rise": 0.2, "fall": 0.1}, ("rise", 0.2)),
    ({"fall": 0.1, "rise": 0.2}, ("rise", 0.2)),
    ({"rise": -0.05, "fall": -0.02}, ("fall", -0.02)),
    ({"fall": -0.05, "rise": -0.02}, ("rise", -0.02)),
])
def test_the_worse_d_edge_is_the_greater_in_either_order(found, expected):
    assert figures.worse(found) == expected


def test_requirement_picks_the_worse_table_in_either_order():
    assert figures.requirement(flop_cell(setup=(0.06, 0.08)), "setup", 0.04, 0.04) == ("fall", pytest.approx(0.08))
    assert figures.requirement(flop_cell(setup=(0.08, 0.06)), "setup", 0.04, 0.04) == ("rise", pytest.approx(0.08))
    assert figures.requirement(flop_cell(hold=(-0.02, -0.03)), "hold", 0.04, 0.04) == ("rise", pytest.approx(-0.02))
    with pytest.raises(ValueError, match="no D edge"):
        figures.worse({})


def test_pulse_width_and_clock_edge_energy_by_hand():
    cell = flop_cell(switching=(0.02, 0.03), held_rise=0.01, clock_fall=0.015)
    cell.sequential.min_pulse_width["high"] = [0.1, 0.6, 2.0, 4.0]
    share = (0.04 - 0.0186) / (0.51636 - 0.0186)
    assert figures.pulse_width(cell, "high", 0.04) == pytest.approx(0.1 + 0.5 * share)
    assert figures.pulse_width(cell, "low", 0.04) == pytest.approx(0.12)
    # one rise that switches Q (mean of 0.02 and 0.03), one that does not (0.01) and two falls (0.015)
    assert figures.clock_edge_energy(cell, 0.04, 0.01) == pytest.approx((0.025 + 0.01 + 2 * 0.015) / 4)


# KIT LIBERTY

def test_the_kit_reader_takes_the_flip_flop_with_reset_held_high():
    cell = kit_flop()
    sequential = cell.sequential
    assert (cell.inputs, cell.output, cell.function, cell.area_um2) == (["CLK", "D"], "Q", "IQ", pytest.approx(48.9888))
    assert [arc.pin for arc in cell.arcs] == ["CLK"] and cell.arc("CLK").sense == "non_unate"
    assert cell.arc("CLK").cell_rise[0][0] == 0.156308 and cell.arc("CLK").fall_transition[6][6] == 0.907462
    assert cell.arc("CLK").rise_power[0][0] == 0.0251131 and cell.arc("CLK").fall_power[0][0] == 0.0259578
    assert (sequential.clock, sequential.data, sequential.held) == ("CLK", "D", {"RESET_B": 1})
    assert sequential.constraint_slews_ns == AXIS
    assert sequential.setup["rise"][1][0] == 0.274294 and sequential.setup["fall"][0][1] == -0.0147285
    assert sequential.hold["rise"][0][3] == 0.0612343 and sequential.hold["fall"][3][3] == -0.236123
    assert sequential.min_pulse_width == {"high": [0.0926208, 0.852051, 2.08496, 4.13818],
                                          "low": [0.131073, 0.852051, 2.08496, 4.13818]}
    # the greater of the CLK edges with D equal to Q and RESET_B high, (D * RESET_B * Q) and (!D * RESET_B * !Q)
    assert sequential.clock_power["rise"][0] == 0.0110356 and sequential.clock_power["rise"][1] == 0.0106749
    assert sequential.clock_power["fall"][6] == 0.0295465
    assert sequential.data_power["rise"][0] == 0.0117994
    assert cell.capacitance["CLK"]["rise_range"] == (0.0027217, 0.00316911)
    assert cell.capacitance["D"]["fall"] == 0.00142955
    assert len(cell.leakage) == 8 and all(sorted(state) == ["CLK", "D", "Q"] for state, _ in cell.leakage)
    assert cell.leakage_pw == pytest.approx((569.708 + 474.049 + 548.105 + 593.692 + 556.17 + 478.464 + 566.682
                                             + 559.517) / 8)


def test_the_kit_figures_at_the_reports_point():
    found = report.flop_figures(kit_flop())
    share = (0.04 - 0.0186) / (0.0966 - 0.0186)
    across = (0.01 - 0.001) / (0.0234 - 0.001)
    top = 0.156308 + (0.221619 - 0.156308) * across
    bottom = 0.193833 + (0.259633 - 0.193833) * across
    assert found["clock_q_rise_ps"] == pytest.approx(1e3 * (top + (bottom - top) * share))
    assert found["clock_q_ps"] == found["clock_q_rise_ps"] > found["clock_q_fall_ps"]
    assert found["setup_edge"] == "rise" and found["hold_edge"] == "fall"


KIT_TEXT = KIT_FLOP.read_text()


def without_group(text, opening):
    """The text less the group that opens with the given line."""
    start = text.index(opening)
    depth, position = 0, start
    while True:
        character = text[position]
        depth += {"{": 1, "}": -1}.get(character, 0)
        position += 1
        if character == "}" and depth == 0:
            return text[:start] + text[position:]


@pytest.mark.parametrize("edit, held, message", [
    (lambda text: text.replace("cell (sg13g2_dfrbpq_1)", "cell (sg13g2_dfrbpq_2)"), None, "not once"),
    (lambda text: without_group(text, "ff (IQ,IQN) {"), None, "expected one ff group"),
    (lambda text: text.replace('next_state : "D";', 'next_state : "D & CLK";'), None, "not a single pin"),
    (lambda text: text, {}, "clear '!RESET_B' is not held inactive"),
    (lambda text: text, {"RESET_B": 0}, "clear '!RESET_B' is not held inactive"),
    (lambda text: text.replace("timing_type : setup_rising;", "timing_type : setup_falling;"), None,
     "expected one setup_rising timing"),
    (lambda text: text.replace('"0.274294, 0.185892, 0.140643, 0.0983663"', '"0.274294, 0.185892, 0.140643"'), None,
     "values are unreadable"),
    (lambda text: text.replace('"0.112479, 0.0401797, 0.00157274, -0.036949", \\', ""), None, "not a 4x4 table"),
    (lambda text: text.replace('"0.274294, 0.185892, 0.140643, 0.0983663"', '"0.274294, 0.18x, 0.140643, 0.0983663"'),
     None, "values are unreadable"),
    (lambda text: text.replace("variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                               "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;"),
     None, "not D slew by CLK slew"),
    (lambda text: text.replace('"0.131073, 0.852051, 2.08496, 4.13818"', '"0.131073, 0.852051, 2.08496"'), None,
     "not a 1x4 table"),
    (lambda text: text.replace('when : "(D * RESET_B * Q)";', 'when : "(D * RESET_B) + Q";'), None, "names 5 states"),
    (lambda text: text.replace('when : "(!D * RESET_B * !Q)";', 'when : "(!D * RESET_B * !Q";'), None,
     "ends too early"),
    (lambda text: text.replace("timing_type : rising_edge;", "timing_type : falling_edge;"), None,
     "expected one rising_edge timing"),
])
def test_a_missing_or_garbled_kit_section_fails(edit, held, message):
    text = edit(KIT_TEXT)
    assert held is not None or text != KIT_TEXT
    with pytest.raises(ValueError, match=re.escape(message)):
        kit_flop(text, held)


def test_clock_power_without_a_state_of_d_equal_to_q_fails():
    text = KIT_TEXT.replace('when : "(D * RESET_B * Q)";', 'when : "(D * !RESET_B * Q)";')
    text = text.replace('when : "(!D * RESET_B * !Q)";', 'when : "(!D * !RESET_B * Q)";')
    with pytest.raises(ValueError, match="CLK power: no internal_power in the state asked for"):
        kit_flop(text)


# REPORT SECTION

def test_the_flip_flop_section_on_synthetic_cells(monkeypatch):
    lines = section_text(monkeypatch).splitlines()
    rows = {line.split(" | ")[0].lstrip("| "): line for line in lines if line.startswith("| ")}
    assert list(rows)[1:] == [label for _, label in report.FLOP_ROWS]
    assert rows["Area (um2)"].startswith("| Area (um2) | 32.66 | 48.99 | 48.99 | 0.67 |")
    assert rows["Clock to Q, output rising (ps)"].endswith("| 250 | 320 | 192.9 | 0.78 |")
    assert rows["Clock to Q, worst edge (ps)"].endswith("| 250 | 320 | 192.9 | 0.78 |")
    assert rows["Setup, worse D edge (ps)"].endswith("| 80 | 80 | 116.3 | 1.00 |")
    assert rows["Hold, worse D edge (ps)"].endswith("| -20 | -20 | -36.56 | n/a |")
    assert rows["Minimum CLK pulse, low (ps)"].endswith("| 120 | 120 | 162.1 | 1.00 |")
    assert rows["CLK capacitance (fF)"].endswith("| 2 | 2 | 2.753 | 1.00 |")
    assert rows["Leakage, mean of states (pW)"].endswith("| 200 | 200 | 543.3 | 1.00 |")
    assert rows["Energy per clock edge (fJ)"].endswith("| 16.25 | 16.25 | 19.63 | 1.00 |")
    text = "\n".join(lines)
    assert ("The kit has no flip-flop without a reset. sg13g2_dfrbpq_1 is the one a user of the kit would take, "
            "and it was run with RESET_B held high. stave_dff_1 is 18 sites wide against 27 for sg13g2_dfrbpq_1, "
            "and most of that saving comes from having no reset devices.") in text
    assert "The worse setup comes from D falling in stave_dff_1" in text
    assert "FO4" not in text and "Slowest input" not in text


@pytest.mark.parametrize("ours, theirs, shown", [(1.0, 2.0, "0.50"), (2.0, 1.0, "2.00"), (0.1, -0.1, "n/a"),
                                                 (-0.1, 0.1, "n/a"), (0.0, 1.0, "n/a"), (1.0, 0.0, "n/a")])
def test_a_ratio_needs_two_positive_figures(ours, theirs, shown):
    assert report.positive_ratio(ours, theirs) == shown


def test_a_kit_flip_flop_with_nothing_held_fails(monkeypatch):
    monkeypatch.setattr(report, "PAIRS", {CELL: KIT})
    with pytest.raises(ValueError, match="no pin is held"):
        report.corner_section(TYP, {CELL: flop_cell()}, {KIT: flop_cell(KIT, True, 27)}, {KIT: kit_flop()})


def test_an_area_off_the_site_grid_fails(monkeypatch):
    ours = flop_cell()
    ours.area_um2 += 0.01
    with pytest.raises(ValueError, match="stave_dff_1: area .* sites, not a whole number"):
        section_text(monkeypatch, ours)


def test_a_flip_flop_beside_a_combinational_cell_fails(monkeypatch):
    monkeypatch.setattr(report, "PAIRS", {CELL: KIT})
    kit = dataclasses.replace(flop_cell(KIT, True, 27, held={"RESET_B": 1}), sequential=None)
    with pytest.raises(ValueError, match="has no flip-flop figures"):
        report.corner_section(TYP, {CELL: flop_cell()}, {KIT: kit}, {KIT: kit_flop()})


def test_the_combinational_sections_stay_beside_the_flip_flop(monkeypatch):
    loaded = tables.load_cell(INVERTER)
    inverter = CellData(**{field.name: getattr(loaded, field.name) for field in dataclasses.fields(loaded)})
    kit_inverter = dataclasses.replace(inverter, name="sg13g2_inv_1", kit=True)
    monkeypatch.setattr(report, "PAIRS", {"stave_inv_1": "sg13g2_inv_1", CELL: KIT})
    kit = flop_cell(KIT, True, 27, held={"RESET_B": 1})
    lines = report.corner_section(TYP, {"stave_inv_1": inverter, CELL: flop_cell()},
                                  {"sg13g2_inv_1": kit_inverter, KIT: kit},
                                  {"sg13g2_inv_1": kit_inverter, KIT: kit_flop()})
    text = "\n".join(lines)
    inverter_part = text.split(f"### {CELL}")[0]
    assert "| FO4 stage delay (ps) |" in inverter_part
    assert "Slowest input at the report's point: A of stave_inv_1, A of sg13g2_inv_1" in inverter_part
    assert "| Clock to Q, worst edge (ps) |" in text.split(f"### {CELL}")[1]


def test_the_second_simulations_name_the_flip_flop_figures():
    point = crosscheck.Row(KIT, TYP, "clock_q_rise", "ns", 0.1346, 0.0024, 0.13461)
    bracket = crosscheck.Row(KIT, TYP, "setup_fall", "ns", 0.05156, 0.00778, missed=0.04378, taken=0.05595)
    rows = [{**vars(row), "difference": row.difference} for row in (point, bracket)]
    lines = report.second_simulations(rows)
    assert f"| {KIT} | {TYP} | Clock to Q, output rising (ps) | 134.6 | 134.6 | +0.01 | ±2.4 |" in lines
    assert (f"| {KIT} | {TYP} | Setup, D falling (ps) | 51.56 | fails at 43.78, works at 55.95 | within | "
            "-7.78 / +4.39 |") in lines
    intro = lines[2]
    assert f"{crosscheck.CLOCK_Q_LOAD_PF * 1e3:g} fF" in intro and crosscheck.FLOP in intro
