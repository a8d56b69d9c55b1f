import shutil
import sys
from itertools import combinations
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import voter_threshold  # noqa: E402
from voter_threshold import TOLERANCE, CheckError, bench_values, compare, restored  # noqa: E402

CASE = ROOT / "tests/cases/voter"
HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture(scope="module")
def spec(tmp_path_factory):
    """A copy of signoff's spec folder: values.csv and the log of the typical run beside it."""
    folder = tmp_path_factory.mktemp("spec")
    shutil.copy(CASE / "values.csv", folder / "values.csv")
    log = folder / "voter/typ_1p20V_25C/run.log"
    log.parent.mkdir(parents=True)
    shutil.copy(CASE / "typ_1p20V_25C_run.txt", log)
    return folder


@pytest.fixture(scope="module")
def log(spec):
    return spec / "voter/typ_1p20V_25C/run.log"


@pytest.fixture(scope="module")
def printed(spec, log):
    kept, _ = bench_values(spec / "values.csv")
    return restored(kept, log)


def written(folder, lines):
    path = folder / "values.csv"
    path.write_text("".join(lines))
    return path


# READING VALUES.CSV
def test_the_log_restores_the_value_that_signoff_kept_once(printed):
    kept, netlists = bench_values(CASE / "values.csv")
    assert len(kept) == 5 and netlists == {"schematic"}
    assert len(printed) == 6 and printed[4] == printed[5]
    assert list(dict.fromkeys(printed)) == kept


def test_six_values_need_no_log(tmp_path, printed):
    path = written(tmp_path, [HEADER] + [f"voter_threshold,typ_1p20V_25C,{value!r},,layout\n" for value in printed])
    kept, netlists = bench_values(path)
    assert restored(kept, tmp_path / "no.log") == printed and netlists == {"layout"}


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        bench_values(tmp_path / "values.csv")


@pytest.mark.parametrize("lines, message", [
    (["row;where;value;unit;netlist\n"], "header"),
    ([], "header"),
    ([HEADER, "voter_threshold,typ_1p20V_25C,0.49\n"], "3 fields"),
    ([HEADER, "voter_threshold,typ_1p20V_25C,0.4x9,,layout\n"], "not a number"),
    ([HEADER, "voter_threshold,typ_1p20V_25C,nan,,layout\n"], "not a finite number"),
])
def test_a_garbled_values_file_fails(tmp_path, lines, message):
    with pytest.raises(CheckError, match=message):
        bench_values(written(tmp_path, lines))


@pytest.mark.parametrize("dropped", range(5))
def test_a_missing_row_fails_with_or_without_the_log(tmp_path, log, dropped):
    lines = (CASE / "values.csv").read_text().splitlines(keepends=True)
    typical = [index for index, line in enumerate(lines) if line.startswith("voter_threshold,typ_1p20V_25C,")]
    del lines[typical[dropped]]
    kept, _ = bench_values(written(tmp_path, lines))
    with pytest.raises(CheckError, match="does not account"):
        restored(kept, log)
    with pytest.raises(CheckError, match="there is no"):
        restored(kept, tmp_path / "run.log")


# COMPARISON
def test_equal_values_pass(printed):
    rows, failures = compare(printed, printed)
    assert failures == [] and [row[4] for row in rows] == [0.0] * 6


@pytest.mark.parametrize("index", range(6))
@pytest.mark.parametrize("sign", [1, -1])
def test_a_value_just_past_the_tolerance_fails(printed, index, sign):
    second = list(printed)
    second[index] += sign * TOLERANCE * 1.01
    _, failures = compare(printed, second)
    assert len(failures) == 1 and failures[0].startswith(voter_threshold.CASES[index][0])
    second[index] = printed[index] + sign * TOLERANCE * 0.99
    assert compare(printed, second)[1] == []


def test_exchanged_values_fail_in_both_orders_except_the_splits_of_b_and_of_c(printed):
    alike = []
    for first, second in combinations(range(6), 2):
        exchanged = list(printed)
        exchanged[first], exchanged[second] = exchanged[second], exchanged[first]
        caught = [bool(compare(exchanged, printed)[1]), bool(compare(printed, exchanged)[1])]
        if caught == [False, False]:
            alike.append((first, second))
        else:
            assert caught == [True, True]
    assert alike == [(2, 3), (4, 5)]


@pytest.mark.parametrize("index", range(6))
def test_a_threshold_read_from_the_other_rail_fails(printed, index):
    second = list(printed)
    second[index] = 1 - second[index]
    assert len(compare(printed, second)[1]) == 1


def test_fewer_than_six_values_fail(printed):
    with pytest.raises(CheckError, match="need 6"):
        compare(printed[:5], printed)


# COMMAND LINE
def test_a_missing_netlist_fails_and_leaves_no_report(tmp_path, spec):
    out = tmp_path / "voter_threshold.md"
    out.write_text("old\n")
    status = voter_threshold.main(["--values", str(spec / "values.csv"), "--netlist", str(tmp_path / "none.spice"),
                                   "--out", str(out), "--work", str(tmp_path / "work")])
    assert status == 1 and not out.exists()


def test_the_bisection_deck_on_the_schematic_agrees_with_the_bench(tmp_path, spec):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    out = tmp_path / "voter_threshold.md"
    status = voter_threshold.main(["--values", str(spec / "values.csv"),
                                   "--netlist", str(ROOT / "cells/maj3/stave_maj3_1.spice"),
                                   "--out", str(out), "--work", str(tmp_path / "work")])
    assert status == 0
    text = out.read_text()
    assert "python scripts/voter_threshold.py" in text and "All six pairs agree." in text
    assert text.count("\n| ") == 7
