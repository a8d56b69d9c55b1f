import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
README = (ROOT / "README.md").read_text()

SCRIPT = """
from stave.library import library, make, check
library()
layout, top = make("Nand2", {"f": 2})
print(top.name, top.is_empty())
try:
    check("Inv", {"w_n": "wide"})
except ValueError as error:
    print(error)
"""


def run(tmp_path, folder, path):
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    if path is not None:
        environment["PYTHONPATH"] = path
    script = tmp_path / "my_script.py"
    script.write_text(SCRIPT)
    return subprocess.run([sys.executable, str(script)], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=120)


def test_the_readme_names_the_calls_that_the_script_uses():
    assert "PYTHONPATH=. .venv/bin/python my_script.py" in README
    for call in ("from stave.library import library; library()", 'make("Nand2", {"f": 2})', "stave.library.check(pcell, params)"):
        assert call in README, call


def test_a_script_runs_from_the_root_with_the_root_on_its_path(tmp_path):
    done = run(tmp_path, ROOT, ".")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["Nand2 False", "w_n is 'wide' (str); it must be a number in um"]


def test_a_script_without_the_root_on_its_path_cannot_import_stave(tmp_path):
    done = run(tmp_path, tmp_path, None)
    assert done.returncode != 0 and "No module named 'stave'" in done.stderr


def test_the_range_table_gives_the_tap_width_in_um():
    row = next(line for line in README.splitlines() if re.match(r"\| *\| width \|", line))
    assert "0.96 to 48 um" in row and "0.48 to 48 um" in row
