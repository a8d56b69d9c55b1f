import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from stave.pending import PendingError, listed_misses, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pending"


def check(tmp_path, *cases, pending="pending"):
    tests = tmp_path / "tests"
    tests.mkdir()
    for case in cases:
        shutil.copy(CASES / f"{case}.py", tests / f"test_{case}.py")
    return listed_misses(tests, CASES / pending)


def refused(tmp_path, *cases, pending="pending"):
    with pytest.raises(PendingError) as error:
        check(tmp_path, *cases, pending=pending)
    return str(error.value)


# THE PROJECT

def test_every_expected_failure_of_the_project_is_a_listed_miss():
    misses = listed_misses(ROOT / "tests", ROOT / "signoff" / "pending")
    assert ("test_maj3.py", "library:target:maj3_delay") in {(path.name, key) for path, _line, key in misses}


def test_the_maj3_row_gives_the_figure_the_target_the_run_and_the_study():
    reason = dict(read(ROOT / "signoff" / "pending"))["library:target:maj3_delay"]
    for words in ("139.9 ps", "100 ps", "40 ps and 10 fF", "STAVE architecture, section Sizing and the row",
                  "CI run", "reports/maj3_sizing.md"):
        assert words in reason


def test_the_command_line_names_each_miss_and_its_row():
    done = subprocess.run([sys.executable, "-m", "stave.pending"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "library:target:maj3_delay  tests/test_maj3.py:" in done.stdout


# LISTED MISSES

def test_a_strict_xfail_with_its_row_is_a_listed_miss(tmp_path):
    misses = check(tmp_path, "listed")
    assert [(path.name, key) for path, _line, key in misses] == [("test_listed.py", "library:target:widget_delay")]


def test_a_listed_miss_without_its_row_fails(tmp_path):
    message = refused(tmp_path, "listed", pending="pending_without_row")
    assert "listed miss library:target:widget_delay has no row" in message


def test_a_target_row_that_no_xfail_names_fails(tmp_path):
    message = refused(tmp_path, "listed", pending="pending_unnamed_target")
    assert "library:target:gadget_area is named by no strict xfail" in message
    assert "widget_delay" not in message


def test_a_wildcard_target_row_fails(tmp_path):
    assert "library:target:* names no single target" in refused(tmp_path, "listed", pending="pending_wildcard")


@pytest.mark.parametrize("case, words", [
    ("not_strict", "xfail is not strict=True"),
    ("no_raises", "xfail does not give raises=AssertionError"),
    ("other_raises", "xfail does not give raises=AssertionError"),
    ("no_key", "begins 'listed miss (KEY)'"),
    ("conditional", "keywords alone"),
    ("parameter", "begins 'listed miss (KEY)'"),
    ("skipped", "skip is refused"),
    ("imperative", "xfail() is refused"),
])
def test_an_xfail_that_is_not_a_listed_miss_fails(tmp_path, case, words):
    message = refused(tmp_path, case)
    assert f"test_{case}.py:" in message
    assert words in message


def run_pytest(tmp_path, case):
    tests = tmp_path / "tests"
    tests.mkdir()
    shutil.copy(CASES / f"{case}.py", tests / f"test_{case}.py")
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tests)], cwd=tmp_path,
                          capture_output=True, text=True)


def test_a_listed_miss_that_cannot_read_its_input_fails_pytest(tmp_path):
    done = run_pytest(tmp_path, "missing_file")
    assert done.returncode == 1, done.stdout
    assert "FileNotFoundError" in done.stdout and "1 failed" in done.stdout


def test_without_raises_a_missing_input_would_read_as_the_miss(tmp_path):
    done = run_pytest(tmp_path, "missing_file_without_raises")
    assert done.returncode == 0, done.stdout
    assert "1 xfailed" in done.stdout
    (tmp_path / "check").mkdir()
    assert "raises=AssertionError" in refused(tmp_path / "check", "missing_file_without_raises")


def test_one_bad_file_fails_beside_a_good_one(tmp_path):
    assert "test_not_strict.py:" in refused(tmp_path, "listed", "not_strict")


# MISSING OR GARBLED INPUTS

def test_a_garbled_test_file_fails(tmp_path):
    assert "cannot parse the test file" in refused(tmp_path, "listed", "garbled")


def test_a_missing_pending_list_fails(tmp_path):
    assert "cannot read the pending list" in refused(tmp_path, "listed", pending="no_such_pending")


def test_a_garbled_key_fails(tmp_path):
    assert "is not a key of the form NAME:CHECK[:ITEM]" in refused(tmp_path, "listed", pending="pending_garbled_key")


def test_a_key_without_a_reason_fails(tmp_path):
    assert "key library:target:widget_delay has no reason" in refused(tmp_path, "listed", pending="pending_no_reason")


def test_a_folder_without_tests_fails(tmp_path):
    assert "no test files" in refused(tmp_path)


def test_the_command_line_fails_on_a_listed_miss_without_its_row(tmp_path):
    tests = tmp_path / "tests"
    tests.mkdir()
    shutil.copy(CASES / "listed.py", tests / "test_listed.py")
    done = subprocess.run([sys.executable, "-m", "stave.pending", "--tests", str(tests),
                           "--pending", str(CASES / "pending_without_row")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "has no row" in done.stderr
