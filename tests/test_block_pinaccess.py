import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from stave.block import BlockError, pinaccess

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/block/pinaccess"
STAVE_LEF = ROOT / "lef/stave.lef"


def counters_text(**changed):
    values = {"scanned instances": 112, "unique  instances": 112, "stdCellGenAp": 148, "stdCellValidPlanarAp": 0,
              "stdCellValidViaAp": 111, "stdCellPinNoAp": 0, "stdCellPinCnt": 112, "instTermValidViaApCnt": 0}
    values.update(changed)
    return "[INFO DRT-0165] Start pin access.\n" + "".join(f"#{key:<21}= {value}\n" for key, value in values.items())


# COUNTERS

def test_the_counters_of_a_real_log_are_read():
    found = pinaccess.counters((CASES / "block_pin_access.log").read_text(), "case")
    assert found["unique instances"] == 68 and found["stdCellValidViaAp"] == 959 and found["stdCellPinCnt"] == 192


def test_a_counter_that_is_not_a_count_fails():
    with pytest.raises(BlockError, match="stdCellValidViaAp is not a count"):
        pinaccess.counters(counters_text(stdCellValidViaAp="1.5e2"), "case")


def test_a_missing_counter_fails():
    text = "\n".join(line for line in counters_text().splitlines() if "stdCellPinNoAp" not in line)
    with pytest.raises(BlockError, match="no pin-access counter stdCellPinNoAp"):
        pinaccess.counters(text, "case")


def test_a_counter_printed_twice_fails():
    with pytest.raises(BlockError, match="printed twice"):
        pinaccess.counters(counters_text() + "#stdCellPinCnt = 4\n", "case")


def test_a_garbled_counter_line_fails():
    with pytest.raises(BlockError, match="unreadable"):
        pinaccess.counters(counters_text() + "#stdCellGenAp 148\n", "case")


def test_a_log_without_pin_access_fails():
    with pytest.raises(BlockError, match="no pin-access counter"):
        pinaccess.counters("[INFO DRT-0149] Reading tech and libs.\n", "case")


# LEF PINS

def test_the_signal_pins_come_from_the_lef_in_its_order():
    text = STAVE_LEF.read_text()
    assert pinaccess.signal_pins(text, "stave_maj3_1", "lef") == ["Y", "A", "B", "C"]
    assert pinaccess.signal_pins(text, "stave_inv_1", "lef") == ["Y", "A"]


def test_a_macro_that_is_missing_fails():
    with pytest.raises(BlockError, match="no MACRO nokit_inv_1"):
        pinaccess.signal_pins(STAVE_LEF.read_text(), "nokit_inv_1", "lef")


def test_a_macro_without_signal_pins_fails():
    text = "MACRO tap\n  PIN VDD\n    USE POWER ;\n  END VDD\nEND tap\n"
    with pytest.raises(BlockError, match="no signal pin"):
        pinaccess.signal_pins(text, "tap", "lef")


# LIBRARY DESIGN

@pytest.mark.parametrize("sites", [3, 13, 21, 24, 27])
def test_the_copies_take_every_track_phase_in_both_orientations(sites):
    places = pinaccess.placements(pinaccess.slot_sites(sites))
    assert len(places) == 112 and len({name for name, *_ in places}) == 112
    for orientation in pinaccess.ORIENTATIONS:
        xs = {round(x % 0.42, 3) for _, x, _, turned in places if turned == orientation}
        ys = {round(y % 0.48, 3) for _, _, y, turned in places if turned == orientation}
        assert len(xs) == 7 and len(ys) == 8


@pytest.mark.parametrize("sites", [3, 13, 14, 21, 24, 27])
def test_the_copies_leave_the_gap_between_them(sites):
    places = pinaccess.placements(pinaccess.slot_sites(sites))
    for _, x, y, _ in places:
        others = [x2 for _, x2, y2, _ in places if y2 == y and x2 > x]
        assert all(x2 - x >= (sites + pinaccess.GAP_SITES) * pinaccess.SITE - 1e-9 for x2 in others)


@pytest.mark.parametrize("sites, slot", [(3, 17), (13, 17), (14, 18), (20.5, 25), (21, 25), (24, 29), (27, 31)])
def test_the_pitch_of_the_copies_by_hand(sites, slot):
    # 24 sites and the gap make 28, a multiple of the seven track phases, so the pitch goes on to 29
    assert pinaccess.slot_sites(sites) == slot


def test_the_width_of_a_cell_comes_from_its_lef(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO one\n  SIZE 10.08 BY 3.78 ;\nEND one\nMACRO two\n  SIZE 10.08 3.78 ;\nEND two\n")
    other = tmp_path / "other.lef"
    other.write_text("MACRO zero\n  SIZE 1.44 BY 3.78 ;\nEND zero\n")
    assert pinaccess.macro_sites([other, lef], "one") == pytest.approx(21)
    with pytest.raises(BlockError, match="MACRO two has no SIZE"):
        pinaccess.macro_sites([lef], "two")
    with pytest.raises(BlockError, match="no MACRO three"):
        pinaccess.macro_sites([lef], "three")


def test_only_the_named_pins_are_connected():
    text = pinaccess.library_netlist("stave_maj3_1", ["C"])
    assert text.count("stave_maj3_1 ") == 112 and ".C(n_u0_0_C)" in text and ".A(" not in text


def test_every_class_asks_for_more_points_than_a_pin_can_offer():
    text = pinaccess.library_script("top.v", ["a.lef"], "tracks.tcl")
    assert f"\npin_access -min_access_points {pinaccess.EVERY_CLASS}\n" in text and "\npin_access\n" not in text


def fake_openroad(text):
    def run(tcl, log):
        Path(log).write_text(text)
        return pinaccess.counters(text, log)
    return run


def test_a_run_where_copies_are_not_unique_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pinaccess, "openroad", fake_openroad(counters_text(**{"unique  instances": 111})))
    with pytest.raises(BlockError, match="111 unique"):
        pinaccess.library_run("stave_inv_1", "A", pinaccess.lefs(STAVE_LEF), tmp_path)


def test_a_run_with_one_pin_too_many_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pinaccess, "openroad", fake_openroad(counters_text(stdCellPinCnt=113)))
    with pytest.raises(BlockError, match="113 pins"):
        pinaccess.library_run("stave_inv_1", "A", pinaccess.lefs(STAVE_LEF), tmp_path)


def test_the_figure_is_the_count_over_the_copies(tmp_path, monkeypatch):
    monkeypatch.setattr(pinaccess, "openroad", fake_openroad(counters_text(stdCellValidViaAp=224)))
    assert pinaccess.library_run("stave_inv_1", "A", pinaccess.lefs(STAVE_LEF), tmp_path)["via_access_per_copy"] == 2


def test_a_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BlockError, match="openroad is not on PATH"):
        pinaccess.library_run("stave_inv_1", "A", pinaccess.lefs(STAVE_LEF), tmp_path)


def test_an_openroad_run_that_times_out_fails(tmp_path, monkeypatch):
    def hang(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"])
    monkeypatch.setattr(subprocess, "run", hang)
    with pytest.raises(BlockError, match="did not end within"):
        pinaccess.library_run("stave_inv_1", "A", pinaccess.lefs(STAVE_LEF), tmp_path)


def test_openroad_keeps_the_callers_tunables(tmp_path, monkeypatch):
    seen = {}

    def record(command, **options):
        seen.update(options["env"])
        return subprocess.CompletedProcess(command, 0, counters_text(), "")
    monkeypatch.setattr(subprocess, "run", record)
    monkeypatch.setenv("GLIBC_TUNABLES", "glibc.malloc.arena_max=2")
    pinaccess.library_run("stave_inv_1", "A", pinaccess.lefs(STAVE_LEF), tmp_path)
    assert seen["GLIBC_TUNABLES"] == f"glibc.malloc.arena_max=2:{pinaccess.MALLOC_TUNABLES}"


def test_a_missing_platform_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(BlockError, match="FLOW_HOME is not set"):
        pinaccess.lefs(STAVE_LEF)


def test_a_failing_openroad_run_fails(tmp_path):
    with pytest.raises(BlockError, match="no MACRO|exited with"):
        pinaccess.library_run("nokit_inv_1", "A", pinaccess.lefs(STAVE_LEF), tmp_path)


def test_a_pin_that_the_cell_lacks_fails(tmp_path):
    with pytest.raises(BlockError, match="and 0 pins, not 112, 112 and 112"):
        pinaccess.library_run("stave_inv_1", "B", pinaccess.lefs(STAVE_LEF), tmp_path)


# REAL RUNS

def test_each_pin_is_counted_alone(tmp_path):
    lef_files = pinaccess.lefs(STAVE_LEF)
    alone = [pinaccess.library_run("stave_inv_1", pin, lef_files, tmp_path)["stdCellValidViaAp"] for pin in ("Y", "A")]
    both = pinaccess.library_run("stave_inv_1", ["Y", "A"], lef_files, tmp_path)["stdCellValidViaAp"]
    assert both == sum(alone) and 0 not in alone


MAJ3_MAP = [("sg13g2_nand2_1", "A"), ("sg13g2_nand2_1", "B"), ("sg13g2_o21ai_1", "A1"), ("sg13g2_o21ai_1", "A2"),
            ("sg13g2_o21ai_1", "B1")]


def via_access(runs, folder):
    lef_files = pinaccess.lefs(STAVE_LEF)
    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(lambda run: pinaccess.library_run(*run, lef_files, folder / run[0])["via_access_per_copy"],
                             runs))


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss (library:target:pin_access): input C of stave_maj3_1 lies between "
                          "the Metal1 of A and B and offers about a third of the via access points of "
                          "the fewest kit input")
def test_every_maj3_input_offers_as_many_via_access_points_as_the_inputs_of_its_kit_map(tmp_path):
    figures = via_access([("stave_maj3_1", pin) for pin in ("A", "B", "C")] + MAJ3_MAP, tmp_path)
    ours, kit = figures[:3], figures[3:]
    assert min(ours) >= min(kit)


def test_every_dff_input_offers_as_many_via_access_points_as_the_kits(tmp_path):
    pins = ("CLK", "D")
    figures = via_access([(cell, pin) for cell in ("stave_dff_1", "sg13g2_dfrbpq_1") for pin in pins], tmp_path)
    ours, kit = figures[:2], figures[2:]
    assert all(mine >= theirs for mine, theirs in zip(ours, kit))
