import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VENV = Path(sys.prefix)

# Pass -o with the running venv's marker, so that make never reinstalls into that venv from a copy.
RUNNING_VENV = ["-o", f"{VENV}/ready", f"VENV={VENV}"]

TOOLS = ["signoff", "ngspice", "openroad", "yosys", "iverilog", "sta", "klayout"]


def project(tmp_path):
    def ignore(folder, names):
        skipped = {"__pycache__", ".pytest_cache"}
        if Path(folder) == ROOT:
            skipped |= {".git", ".venv", "build"}
        return [name for name in names if name in skipped]
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=ignore)
    return copy


def make(copy, *arguments, timeout=120, **variables):
    """make in copy; a variable given as None is taken out of the environment."""
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    environment.update(variables)
    environment = {key: value for key, value in environment.items() if value is not None}

    # Run make in its own session and kill the whole group on a time-out, because a recipe's children
    # would otherwise hold the pipe open and communicate() would wait for them.
    process = subprocess.Popen(["make", *arguments], cwd=copy, env=environment, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        pytest.fail(f"make {' '.join(arguments)} ran past {timeout} s")
    return process.returncode, output


def tool_folder(tmp_path, without=(), stand_ins=None):
    """A PATH of links to the tools that the check asks for, less those without, ahead of /usr/bin:/bin."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in TOOLS:
        if tool in without:
            continue
        if tool in (stand_ins or {}):
            (folder / tool).write_text(stand_ins[tool])
            (folder / tool).chmod(0o755)
            continue
        found = shutil.which(tool)
        assert found, f"{tool} is not on PATH"
        (folder / tool).symlink_to(found)
    return f"{folder}:/usr/bin:/bin"


def missing_lines(output):
    return [line for line in output.splitlines() if line.startswith("missing:")]


# HARNESS
def test_a_sound_copy_builds_gds_and_lef_afresh(tmp_path):
    copy = project(tmp_path)
    (copy / "build/gds").mkdir(parents=True)
    (copy / "build/gds/stale.gds").write_text("stale")

    status, output = make(copy, *RUNNING_VENV, "gds", "lef")
    assert status == 0, output
    versions = " ".join(line for line in output.splitlines() if line.startswith("=== tools "))
    for report in ("signoff ", "ngspice-", "Yosys ", "Icarus Verilog", "openroad ", "sta ", "KLayout ", "klayout module "):
        assert report in versions, report
    assert output.index("=== tools") < output.index("=== gds")
    assert not (copy / "build/gds/stale.gds").exists()
    assert (copy / "build/lef/stave.lef").read_text().endswith("END LIBRARY\n")


# FAILING STEPS
def test_a_failing_test_fails_make_test(tmp_path):
    copy = project(tmp_path)
    for path in (copy / "tests").iterdir():
        if path.is_dir():
            shutil.rmtree(path)
        elif path.name != "conftest.py":
            path.unlink()
    (copy / "tests/test_planted.py").write_text("def test_planted_failure():\n    assert False\n")

    status, output = make(copy, *RUNNING_VENV, "test")
    assert status != 0, output
    assert "1 failed" in output


def test_a_failing_lef_step_removes_the_old_lef_and_skips_signoff(tmp_path):
    copy = project(tmp_path)
    schematic = copy / "cells/inv/stave_inv_1.spice"
    schematic.write_text(schematic.read_text().replace(".subckt stave_inv_1 Y A VDD VSS", ".subckt stave_inv_1 Y A VDD"))
    (copy / "build/lef").mkdir(parents=True)
    (copy / "build/lef/stave.lef").write_text("stale")

    status, output = make(copy, *RUNNING_VENV)
    assert status != 0, output
    assert "differ from the ports" in output
    assert not (copy / "build/lef/stave.lef").exists()
    assert "=== signoff" not in output
    assert not (copy / "build/signoff").exists()


def test_a_signoff_fail_fails_make(tmp_path):
    copy = project(tmp_path)

    # An empty ihp-sg13g2 passes the tool check, and signoff then meets an empty kit.
    (tmp_path / "pdk/ihp-sg13g2").mkdir(parents=True)

    # -o keeps the characterisation and the block out, so that signoff itself meets the empty kit.
    status, output = make(copy, *RUNNING_VENV, "-o", "char", "-o", "lib", "-o", "report", "-o", "block", "signoff",
                          PDK_ROOT=str(tmp_path / "pdk"))
    assert status != 0, output
    assert "SIGNOFF FAIL" in output


def test_a_failing_flow_stops_make_block_before_its_check(tmp_path):
    copy = project(tmp_path)
    (tmp_path / "flow/platforms/ihp-sg13g2").mkdir(parents=True)

    status, output = make(copy, *RUNNING_VENV, "-o", "gds", "block", FLOW_HOME=str(tmp_path / "flow"))
    assert status != 0, output
    assert "=== block:" in output and "=== block_check" not in output


def test_a_failed_install_leaves_no_ready_marker(tmp_path):
    copy = project(tmp_path)
    (copy / "requirements.txt").write_text("klayout=!=0.30\n")
    venv = tmp_path / "venv"

    # PIP_NO_INDEX keeps a pip that got past the garbled line from asking a registry.
    status, output = make(copy, f"VENV={venv}", "gds", PIP_NO_INDEX="1")
    assert status != 0, output
    assert "Invalid requirement" in output
    assert not (venv / "ready").exists()


def test_a_failed_cell_list_stops_the_extraction(tmp_path):
    copy = project(tmp_path)

    # The stand-in yosys reports a version, so the tool check passes, and fails the mapping that the list runs.
    yosys = "#!/bin/sh\n[ \"$1\" = -V ] && { echo 'Yosys 0.0'; exit 0; }\necho 'yosys stand-in fails' >&2\nexit 1\n"
    status, output = make(copy, *RUNNING_VENV, "-o", "gds", "extract", PATH=tool_folder(tmp_path, stand_ins={"yosys": yosys}))
    assert status != 0, output
    assert "=== tools" in output
    assert "yosys exited with 1" in output
    assert "=== extract" not in output


# TOOL CHECK
def test_an_unset_flow_home_stops_make_before_any_step(tmp_path):
    copy = project(tmp_path)

    status, output = make(copy, *RUNNING_VENV, "block", FLOW_HOME=None)
    assert status != 0, output
    assert missing_lines(output) == ["missing: FLOW_HOME is not set"]
    assert "=== gds" not in output and "=== block" not in output


def test_a_path_without_ngspice_stops_make_before_any_step(tmp_path):
    copy = project(tmp_path)

    status, output = make(copy, *RUNNING_VENV, "gds", PATH=tool_folder(tmp_path, without=["ngspice"]))
    assert status != 0, output
    assert missing_lines(output) == ["missing: ngspice is not on PATH"]
    assert "=== gds" not in output


def test_a_pdk_root_without_the_kit_stops_make(tmp_path):
    copy = project(tmp_path)
    (tmp_path / "pdk/nokit").mkdir(parents=True)

    status, output = make(copy, *RUNNING_VENV, "gds", PDK_ROOT=str(tmp_path / "pdk"))
    assert status != 0, output
    assert missing_lines(output) == [f"missing: PDK_ROOT ({tmp_path / 'pdk'}) holds no ihp-sg13g2"]
    assert "=== gds" not in output


def test_every_missing_item_is_named_on_one_line(tmp_path):
    copy = project(tmp_path)

    status, output = make(copy, *RUNNING_VENV, "lib", FLOW_HOME=None, PDK_ROOT=str(tmp_path),
                          PATH=tool_folder(tmp_path, without=["signoff", "sta"]))
    assert status != 0, output
    assert missing_lines(output) == [f"missing: PDK_ROOT ({tmp_path}) holds no ihp-sg13g2, FLOW_HOME is not set, "
                                     "signoff is not on PATH, sta is not on PATH"]
    assert "=== lib" not in output



def test_a_venv_without_klayout_stops_make(tmp_path):
    copy = project(tmp_path)
    venv = tmp_path / "venv"
    subprocess.run([sys.executable, "-m", "venv", "--without-pip", str(venv)], check=True)
    (venv / "ready").touch()

    status, output = make(copy, "-o", f"{venv}/ready", f"VENV={venv}", "gds")
    assert status != 0, output
    assert missing_lines(output) == [f"missing: the klayout module is not in {venv}/bin/python"]
    assert "=== gds" not in output
