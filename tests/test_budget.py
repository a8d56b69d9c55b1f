import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

specification = importlib.util.spec_from_file_location("budget", ROOT / "scripts" / "budget.py")
budget = importlib.util.module_from_spec(specification)
specification.loader.exec_module(budget)

LOG = ROOT / "tests/cases/budget/ci.log"
TEXT = LOG.read_text()


def rows(text=TEXT):
    return {line: (seconds, limit) for line, _shown, seconds, limit in budget.table(budget.stage_times(text))}


def test_every_stage_is_summed_into_its_line():
    found = rows()
    assert found["installs, venv, pytest, variants, GDS, LEF and extraction"] == (368, 300)
    assert found["both blocks through ORFS, and the block check"] == (158, 240)
    assert found["Icarus check of the Ling netlist"] == (None, 60)
    assert found["total"] == (3032, 3360)


@pytest.mark.parametrize("seconds, verdict", [(150, "within"), (151, "over")])
def test_a_line_just_past_its_budget_is_over(seconds, verdict):
    text = TEXT.replace("=== route_compare: 252 s", f"=== route_compare: {seconds} s")
    shown = budget.render(budget.table(budget.stage_times(text)))
    assert f"| route comparison | route_compare {seconds} s | {seconds} | 150 | {verdict} |" in shown


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("=== char: 1548 s\n", ""), "stages char were not timed"),
    (lambda text: text.replace("=== char: 1548 s", "=== char: 60x s"), "cannot read a stage time"),
    (lambda text: text.replace("=== char: 1548 s", "=== char: 1548"), "cannot read a stage time"),
    (lambda text: text.replace("=== lib: 1 s", "=== lib: 1 s\n=== lib: 2 s"), "stage lib is timed twice"),
    (lambda text: text.replace("=== lib: 1 s", "=== lib: 1 s\n=== sizing: 9 s"), "sizing belong to no budget line"),
    (lambda text: text.replace("=== total: 3032 s on 2 cores\n", ""), "no total"),
])
def test_a_missing_or_garbled_stage_fails(edit, message):
    with pytest.raises(budget.BudgetError, match=message):
        rows(edit(TEXT))


def test_the_tool_versions_that_make_logs_are_no_stage():
    versions = "=== tools signoff 1.6c, ngspice-45\n=== tools openroad 26Q2, klayout module 0.30.12\n"
    assert rows(TEXT.replace("=== gds: 1 s", versions + "=== gds: 1 s", 1)) == rows()


def test_the_command_line_fails_on_a_missing_log(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/budget.py"), str(tmp_path / "no.log")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "budget:" in done.stderr


def test_the_command_line_prints_the_table(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text(TEXT)
    done = subprocess.run([sys.executable, str(ROOT / "scripts/budget.py"), str(log)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "| signoff run, whole | signoff 431 s | 431 | 1320 | within |" in done.stdout


def test_every_timed_stage_of_the_makefile_has_a_budget_line():
    makefile = (ROOT / "Makefile").read_text()
    timed = set(re.findall(r"\$\(call timed,([a-z_]+),", makefile)) - {"sizing"}
    counted = {stage for _, _, stages in budget.BUDGET for stage in stages}
    assert timed <= counted and "install" in counted


# TARGETS OF THE ROOM FOR STEP 6
CHAR_TARGET_S = 360
CI_TARGET_S = 1300


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss (library:target:ci_time): the recorded CI run characterised in 1548 s and "
                          "took 3032 s in all, against 360 s and 1300 s, since setup and hold of stave_dff_1 take "
                          "trials at trtol 0.005 bisected to 1 ps, on a host slower than the earlier run's")
def test_the_recorded_ci_run_meets_the_characterisation_and_whole_ci_targets():
    times = budget.stage_times(TEXT)
    assert times["char"] <= CHAR_TARGET_S and times["total"] <= CI_TARGET_S
