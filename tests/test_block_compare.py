import copy
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from stave.block import BlockError, compare, pinaccess

ROOT = Path(__file__).resolve().parent.parent
FIGURES = json.loads((ROOT / "tests/cases/block/compare/figures.json").read_text())
CELLS = ["stave_inv_1", "stave_inv_2", "stave_nand2_1", "stave_nand2_2", "stave_aoi21_1", "stave_maj3_1"]


@pytest.fixture
def figures():
    return copy.deepcopy(FIGURES)


@pytest.fixture(scope="module")
def lef_texts():
    files = pinaccess.lefs(compare.STAVE_LEF)
    return Path(files[2]).read_text(), Path(files[1]).read_text()


def rows(lef_texts):
    return compare.pin_rows(CELLS, *lef_texts)


def report(figures, lef_texts):
    return compare.markdown(figures["stave"], figures["kit"], figures["pins"], rows(lef_texts),
                            compare.metal2_rows(CELLS + ["stave_dff_1"], *lef_texts))


# SLACK

def test_slack_of_zero_passes(figures):
    figures["stave"]["timing"]["slow_1p08V_125C"]["hold_slack_ns"] = 0.0
    compare.check_slack(figures["stave"])


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_slack_just_below_zero_fails(figures, kind, corner):
    figures["stave"]["timing"][corner][f"{kind}_slack_ns"] = -0.0001
    with pytest.raises(BlockError, match=f"{corner}: {kind} slack -0.0001 ns"):
        compare.check_slack(figures["stave"])


# ONE-PASS RERUN

def test_a_rerun_that_agrees_with_the_log_passes(figures):
    compare.check_one_pass(figures["stave"])


@pytest.mark.parametrize("shift", [-1, 1])
def test_a_rerun_one_violation_apart_from_the_log_fails(figures, shift):
    figures["kit"]["one_pass"] += shift
    with pytest.raises(BlockError, match="kit block: the one-pass rerun"):
        compare.check_one_pass(figures["kit"])


# AREA

def test_the_lef_gives_each_cell_its_area():
    areas = compare.lef_areas([compare.STAVE_LEF])
    assert areas["stave_inv_1"] == pytest.approx(1.44 * 3.78) and areas["stave_maj3_1"] == pytest.approx(3.84 * 3.78)


def test_a_cell_without_a_lef_size_fails():
    with pytest.raises(BlockError, match="no LEF SIZE for nokit_inv_1"):
        compare.logic_area({"stave_inv_1": 2, "nokit_inv_1": 1}, compare.lef_areas([compare.STAVE_LEF]))


def test_the_area_counts_every_instance():
    areas = {"a": 2.0, "b": 5.0}
    assert compare.logic_area({"a": 3, "b": 1}, areas) == 11.0


# PIN PAIRS

def test_each_pin_meets_its_kit_pin_and_the_majority_meets_its_map(lef_texts):
    found = {(cell, pin): theirs for cell, pin, theirs in rows(lef_texts)}
    assert found[("stave_aoi21_1", "B")] == ["sg13g2_a21oi_1.B1"]
    assert found[("stave_maj3_1", "Y")] == ["sg13g2_nand2_1.Y"]
    assert sorted(found[("stave_maj3_1", "C")]) == ["sg13g2_nand2_1.A", "sg13g2_nand2_1.B", "sg13g2_o21ai_1.A1",
                                                   "sg13g2_o21ai_1.A2", "sg13g2_o21ai_1.B1"]


def test_a_cell_without_a_kit_counterpart_fails(lef_texts, monkeypatch):
    monkeypatch.delitem(compare.PAIRS, "stave_inv_2")
    with pytest.raises(BlockError, match="stave_inv_2 has no kit counterpart"):
        compare.pin_rows(CELLS, *lef_texts)


# WORSE FIGURES

def test_the_report_of_the_recorded_run_explains_every_worse_figure(figures, lef_texts):
    text = report(figures, lef_texts)
    assert "## Where the STAVE block is worse" in text
    assert "- stave_maj3_1 C: 5.29 against 16.11 via access points per copy." in text
    assert "- worst hold slack at slow_1p08V_125C (ns): 0.1604 against 0.1658." in text


@pytest.mark.parametrize("ours, theirs, worse", [(1200, 1152, True), (1152, 1200, False)])
def test_a_longer_wire_on_our_side_needs_an_explanation(figures, lef_texts, ours, theirs, worse):
    figures["stave"]["routing"]["wirelength_um"] = ours
    figures["kit"]["routing"]["wirelength_um"] = theirs
    if worse:
        with pytest.raises(BlockError, match="wire length .* no explanation"):
            report(figures, lef_texts)
    else:
        assert "wire length" not in report(figures, lef_texts).split("## Where")[1]


@pytest.mark.parametrize("ours, theirs, worse", [(0.4, 0.5, True), (0.5, 0.4, False)])
def test_a_smaller_setup_slack_on_our_side_needs_an_explanation(figures, lef_texts, ours, theirs, worse):
    figures["stave"]["timing"]["typ_1p20V_25C"]["setup_slack_ns"] = ours
    figures["kit"]["timing"]["typ_1p20V_25C"]["setup_slack_ns"] = theirs
    if worse:
        with pytest.raises(BlockError, match="setup slack .* no explanation"):
            report(figures, lef_texts)
    else:
        report(figures, lef_texts)


def test_equal_figures_need_no_explanation(figures, lef_texts):
    figures["kit"]["routing"]["vias"] = figures["stave"]["routing"]["vias"]
    assert "- vias" not in report(figures, lef_texts)


@pytest.mark.parametrize("shift, worse", [(-0.01, True), (0.0, False)])
def test_an_input_just_short_of_the_kit_needs_an_explanation(figures, lef_texts, shift, worse):
    figures["pins"]["every"]["stave_nand2_1.A"] = figures["pins"]["every"]["sg13g2_nand2_1.A"] + shift
    if worse:
        with pytest.raises(BlockError, match="stave_nand2_1 A is worse .* no explanation"):
            report(figures, lef_texts)
    else:
        assert "- stave_nand2_1 A" not in report(figures, lef_texts)


def test_a_pin_just_at_the_kit_figure_is_not_worse(figures, lef_texts):
    figures["pins"]["every"]["stave_maj3_1.C"] = figures["pins"]["every"]["sg13g2_o21ai_1.A2"]
    text = report(figures, lef_texts)
    assert "- stave_maj3_1 C" not in text


@pytest.mark.parametrize("fewest", ["sg13g2_nand2_1.A", "sg13g2_o21ai_1.B1"])
def test_the_majority_meets_the_fewest_input_of_its_map(figures, lef_texts, fewest):
    every = figures["pins"]["every"]
    every[fewest] = every["stave_maj3_1.C"] + 0.01
    every["stave_maj3_1.C"] = every["stave_maj3_1.C"] + 0.02
    text = report(figures, lef_texts)
    assert "- stave_maj3_1 C" not in text
    every["stave_maj3_1.C"] -= 0.02
    assert f"- stave_maj3_1 C: {every['stave_maj3_1.C']:.2f} against {every[fewest]:.2f}" in report(figures, lef_texts)


def test_a_short_output_without_an_explanation_fails(figures, lef_texts):
    figures["pins"]["every"]["stave_inv_1.Y"] = figures["pins"]["every"]["sg13g2_inv_1.Y"] - 0.01
    with pytest.raises(BlockError, match="stave_inv_1 Y is worse"):
        report(figures, lef_texts)


def test_a_pin_missing_from_the_figures_fails(figures, lef_texts):
    del figures["pins"]["every"]["sg13g2_o21ai_1.A2"]
    with pytest.raises(KeyError):
        report(figures, lef_texts)


def test_pins_without_access_are_named(figures, lef_texts):
    figures["pins"]["no_access"] = {"stave_maj3_1.C": 4}
    assert "stave_maj3_1.C (4)" in report(figures, lef_texts)


def test_the_report_gives_no_default_figure(figures, lef_texts):
    text = report(figures, lef_texts)
    assert "| Cell | Pin | Kit side | STAVE | kit |" in text and "default run is not repeated" in text


# PIN ACCESS RUNS

def fake_runs(calls, no_access=()):
    def run(master, pin, lef_files, folder):
        calls.append((master, pin))
        return {"stdCellValidViaAp": 224, "stdCellPinNoAp": 3 if f"{master}.{pin}" in no_access else 0,
                "via_access_per_copy": 2.0}
    return run


def test_only_the_pins_of_the_table_run_once_each(monkeypatch, tmp_path, lef_texts):
    calls = []
    monkeypatch.setattr(pinaccess, "library_run", fake_runs(calls))
    with ThreadPoolExecutor(2) as pool:
        found = compare.library_pin_access(rows(lef_texts), tmp_path, pool)
    assert len(calls) == len(set(calls)) == 35
    assert ("sg13g2_o21ai_1", "Y") not in calls and ("sg13g2_nand2_1", "Y") in calls
    assert set(found["every"]) == {f"{master}.{pin}" for master, pin in calls}
    assert found["no_access"] == {} and found["copies"] == 112


def test_the_widest_cells_run_first(monkeypatch, tmp_path, lef_texts):
    calls = []
    monkeypatch.setattr(pinaccess, "library_run", fake_runs(calls))
    with ThreadPoolExecutor(1) as pool:
        compare.library_pin_access(compare.pin_rows(CELLS + ["stave_dff_1"], *lef_texts), tmp_path, pool)
    masters = list(dict.fromkeys(master for master, _ in calls))
    assert ("sg13g2_dfrbpq_1", "RESET_B") not in calls
    assert masters[:3] == ["sg13g2_dfrbpq_1", "stave_dff_1", "stave_maj3_1"]
    assert masters[-2:] == ["stave_inv_1", "sg13g2_inv_1"]


def test_pins_left_without_access_are_collected(monkeypatch, tmp_path, lef_texts):
    monkeypatch.setattr(pinaccess, "library_run", fake_runs([], no_access={"stave_maj3_1.C"}))
    with ThreadPoolExecutor(1) as pool:
        found = compare.library_pin_access(rows(lef_texts), tmp_path, pool)
    assert found["no_access"] == {"stave_maj3_1.C": 3}


def test_a_run_that_fails_fails_the_comparison(monkeypatch, tmp_path, lef_texts):
    def fail(master, pin, lef_files, folder):
        raise BlockError(f"{master}: openroad exited with 1")
    monkeypatch.setattr(pinaccess, "library_run", fail)
    with ThreadPoolExecutor(2) as pool, pytest.raises(BlockError, match="exited with 1"):
        compare.library_pin_access(rows(lef_texts), tmp_path, pool)


# ANTENNAS AND METAL2

def test_an_antenna_violation_on_our_side_has_no_explanation(figures, lef_texts):
    figures["stave"]["antennas"]["net_violations"] = 1
    with pytest.raises(BlockError, match="nets over an antenna ratio .* no explanation"):
        report(figures, lef_texts)


def test_the_report_gives_the_dff_metal2_beside_the_kits(figures, lef_texts):
    text = report(figures, lef_texts)
    assert "| stave_dff_1 | sg13g2_dfrbpq_1 | 77.2 | 0.0 |" in text
    assert "- stave_dff_1 closes 77.2 % of its width to vertical Metal2 against 0.0 % for sg13g2_dfrbpq_1." in text


def lef_macro(name, metal2_x):
    obs = f"  OBS\n    LAYER Metal2 ;\n      RECT {metal2_x[0]} 1 {metal2_x[1]} 2 ;\n  END\n" if metal2_x else ""
    return f"MACRO {name}\n  SIZE 4 BY 3.78 ;\n{obs}END {name}\n"


@pytest.mark.parametrize("order", [("nokit_a", "nokit_b"), ("nokit_b", "nokit_a")])
def test_a_mapped_cell_is_set_beside_the_worst_cell_of_its_map(monkeypatch, order):
    monkeypatch.setitem(compare.MAP_CELLS, "stave_cell", order)
    kit = lef_macro("nokit_a", (1.0, 1.2)) + lef_macro("nokit_b", (1.0, 2.2))
    ((cell, side, ours, theirs),) = compare.metal2_rows(["stave_cell"], lef_macro("stave_cell", None), kit)
    assert (cell, side, ours) == ("stave_cell", "nokit_b", 0.0)
    assert theirs == pytest.approx((1.2 + 2 * 0.31) / 4)


# LISTED MISS OF PIN ACCESS

REPORT = ROOT / "reports/route_compare.md"
PIN_TABLE = "| Cell | Pin | Kit side | STAVE | kit |"


def short_pins(text):
    """(cell, pin, ours, kit side's) of each row of the report's pin table where our figure is below the kit's."""
    lines = text.splitlines()
    start = lines.index(PIN_TABLE) + 2
    short = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        cell, pin, _side, ours, theirs = (word.strip() for word in line.strip("|").split("|"))
        if float(ours) < float(theirs):
            short.append((cell, pin, ours, theirs))
    assert start < len(lines) and lines[start].startswith("| stave_"), "the pin table has no rows"
    return short


def pin_access_reason():
    from stave.pending import read
    return dict(read(ROOT / "signoff/pending"))["library:target:pin_access"]


def named(reason, cell, pin, ours, theirs):
    return f"{cell} {pin} {float(ours):.1f} against {float(theirs):.1f}" in reason


@pytest.mark.parametrize("ours, theirs, short", [("5.29", "16.11", True), ("16.11", "5.29", False)])
def test_a_pin_below_its_kit_side_is_short_and_one_above_is_not(ours, theirs, short):
    text = f"{PIN_TABLE}\n|---|---|---|---|---|\n| stave_maj3_1 | C | sg13g2_o21ai_1.A2 | {ours} | {theirs} |\n"
    assert short_pins(text) == ([("stave_maj3_1", "C", ours, theirs)] if short else [])


def test_a_pin_table_without_rows_fails():
    with pytest.raises(AssertionError, match="no rows"):
        short_pins(f"{PIN_TABLE}\n|---|---|---|---|---|\n")


def test_the_listed_miss_names_every_short_pin_of_the_report_with_both_figures():
    reason = pin_access_reason()
    for cell, pin, ours, theirs in short_pins(REPORT.read_text()):
        assert named(reason, cell, pin, ours, theirs), f"{cell} {pin} is short and not named"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss (library:target:pin_access): pins of the report that offer fewer via "
                          "access points than their kit side, each named with both figures in its row")
def test_every_pin_offers_as_many_via_access_points_as_its_kit_side():
    assert short_pins(REPORT.read_text()) == []


def test_a_reason_that_names_another_pin_or_swaps_the_figures_does_not_name_the_pin():
    reason = "stave_maj3_1 C 5.3 against 16.1"
    assert named(reason, "stave_maj3_1", "C", "5.29", "16.11")
    assert not named(reason, "stave_inv_2", "A", "5.29", "16.11")
    assert not named(reason, "stave_maj3_1", "C", "16.11", "5.29")
