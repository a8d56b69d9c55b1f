import copy
import json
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
    return compare.markdown(figures["stave"], figures["kit"], figures["pins"], rows(lef_texts))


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
    assert "- stave_maj3_1 C, every class: 5.29 against 16.11." in text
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


def test_the_early_stop_explains_a_short_default_count_only_where_every_class_is_not_short(figures, lef_texts):
    # stave_nand2_1 A is short by default and long with every class; make it short with every class too.
    figures["pins"]["every"]["stave_nand2_1.A"] = figures["pins"]["every"]["sg13g2_nand2_1.A"] - 0.01
    with pytest.raises(BlockError, match="stave_nand2_1 A \\(default\\) is worse .* no explanation"):
        report(figures, lef_texts)


def test_a_pin_just_at_the_kit_figure_is_not_worse(figures, lef_texts):
    figures["pins"]["every"]["stave_maj3_1.C"] = figures["pins"]["every"]["sg13g2_o21ai_1.A2"]
    text = report(figures, lef_texts)
    assert "stave_maj3_1 C, every class" not in text


def test_a_short_output_without_an_explanation_fails(figures, lef_texts):
    figures["pins"]["default"]["stave_nand2_1.Y"] = figures["pins"]["default"]["sg13g2_nand2_1.Y"] - 0.01
    with pytest.raises(BlockError, match="stave_nand2_1 Y \\(default\\) is worse"):
        report(figures, lef_texts)


def test_a_pin_missing_from_the_figures_fails(figures, lef_texts):
    del figures["pins"]["every"]["sg13g2_o21ai_1.A2"]
    with pytest.raises(KeyError):
        report(figures, lef_texts)


def test_pins_without_access_are_named(figures, lef_texts):
    figures["pins"]["no_access"] = {"stave_maj3_1.C": 4}
    assert "stave_maj3_1.C (4)" in report(figures, lef_texts)


# PIN ACCESS RUNS

def fake_runs(sums_agree):
    def run(master, pins, lef_files, folder, every_class=False):
        count = 10 * len(pins) + (0 if sums_agree or len(pins) == 1 else 1)
        return {"stdCellValidViaAp": count, "stdCellPinNoAp": 0, "via_access_per_copy": count / 112}
    return run


def test_pins_that_add_up_to_their_cell_pass(monkeypatch, tmp_path):
    monkeypatch.setattr(pinaccess, "library_run", fake_runs(True))
    found = compare.library_pin_access(["stave_inv_1"], tmp_path, 1)
    assert set(found["default"]) == {"stave_inv_1.Y", "stave_inv_1.A", "sg13g2_inv_1.Y", "sg13g2_inv_1.A"}
    assert found["no_access"] == {} and found["copies"] == 112


def test_a_cell_whose_pins_do_not_add_up_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pinaccess, "library_run", fake_runs(False))
    with pytest.raises(BlockError, match="21 via access points with every pin connected, 20 from its pins one by one"):
        compare.library_pin_access(["stave_inv_1"], tmp_path, 1)
