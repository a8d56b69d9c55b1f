import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# Folders that each variable must name, by what they hold
FOLDERS = [("PDK_ROOT", "ihp-sg13g2"), ("FLOW_HOME", "platforms/ihp-sg13g2")]

# Commands with their version option and the reader of what they print, in the order of the log lines
SIGNOFF_TOOLS = [
    ("signoff", "--version", lambda text: text.splitlines()[0]),
    ("ngspice", "-v", lambda text: re.search(r"ngspice-\S+", text)[0]),
    ("yosys", "-V", lambda text: text.splitlines()[0].split(" (")[0]),
    ("iverilog", "-V", lambda text: text.splitlines()[0]),
]
FLOW_TOOLS = [
    ("openroad", "-version", lambda text: f"openroad {text.split()[0]}"),
    ("sta", "-version", lambda text: f"sta {text.split()[0]}"),
    ("klayout", "-v", lambda text: text.splitlines()[0]),
]


def folder_problems():
    problems = []
    for variable, held in FOLDERS:
        value = os.environ.get(variable, "")
        if not value:
            problems.append(f"{variable} is not set")
        elif not (Path(value) / held).is_dir():
            problems.append(f"{variable} ({value}) holds no {held}")
    return problems


def version(command, option, read):
    """The version that command reports, or the problem that stops it."""
    if shutil.which(command) is None:
        return None, f"{command} is not on PATH"
    try:
        done = subprocess.run([command, option], stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired:
        return None, f"{command} {option} did not finish in 60 s"
    if done.returncode:
        return None, f"{command} {option} exited with {done.returncode}"
    try:
        return read(done.stdout).strip(), None
    except (IndexError, TypeError):
        return None, f"{command} {option} printed no version"


def module_version():
    try:
        import klayout.db
    except ImportError:
        return None, f"the klayout module is not in {sys.executable}"
    return f"klayout module {klayout.__version__}", None


def main():
    signoff = [version(*tool) for tool in SIGNOFF_TOOLS]
    flow = [version(*tool) for tool in FLOW_TOOLS] + [module_version()]
    problems = folder_problems() + [problem for _, problem in signoff + flow if problem]
    if problems:
        print(f"missing: {', '.join(problems)}", file=sys.stderr)
        return 1

    # No colon after the word tools, so that scripts/budget.py does not take these lines for stage times
    for found in (signoff, flow):
        print(f"=== tools {', '.join(text for text, _ in found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
