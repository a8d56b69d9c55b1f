import argparse
import re
import sys
from pathlib import Path

# Lines of the budget on two cores (STAVE architecture, section Budgets), in minutes, with the stages of make
# check that each holds. A line with no stage is work of a later step.
BUDGET = [
    ("installs, venv, pytest, variants, GDS, LEF and extraction", 5.0,
     ["install", "venv", "gds", "lef", "pytest", "variants", "extract"]),
    ("characterisation of our cells and of the kit's comparison cells", 16.0, ["char", "lib"]),
    ("second simulations of the kit's figures and FO4, and the kit report", 2.0, ["crosscheck", "kickback", "setup_hold", "report"]),
    ("both blocks through ORFS, and the block check", 4.0, ["block", "block_check", "block_kit"]),
    ("signoff run, whole", 22.0, ["signoff"]),
    ("route comparison", 2.5, ["route_compare"]),
    ("Icarus check of the Ling netlist", 1.0, []),
    ("second extraction and its simulations", 3.0, []),
    ("Monte Carlo report and threshold study", 0.5, ["mc_report", "voter_threshold"]),
]
TOTAL_MINUTES = 56.0

STAGE = re.compile(r"^=== (?P<name>[a-z_]+): (?P<rest>.*)$")
TIME = re.compile(r"^(?P<seconds>\d+) s( on \d+ cores)?$")


class BudgetError(ValueError):
    pass


def stage_times(text):
    """{stage: seconds} from the '=== NAME: N s' lines of a CI log."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        stage = STAGE.match(line.rstrip())
        if not stage:
            continue
        time = TIME.match(stage["rest"])
        if not time:
            raise BudgetError(f"line {number}: cannot read a stage time from '{line.rstrip()}'")
        if stage["name"] in found:
            raise BudgetError(f"line {number}: stage {stage['name']} is timed twice")
        found[stage["name"]] = int(time["seconds"])
    return found


def table(times):
    """Rows (line, stages text, seconds or None, budget seconds) and the total, against BUDGET."""
    known = {stage for _, _, stages in BUDGET for stage in stages} | {"total"}
    unknown = sorted(set(times) - known)
    if unknown:
        raise BudgetError(f"stages {', '.join(unknown)} belong to no budget line")
    missing = sorted(stage for _, _, stages in BUDGET for stage in stages if stage not in times)
    if missing:
        raise BudgetError(f"stages {', '.join(missing)} were not timed")
    if "total" not in times:
        raise BudgetError("the log has no total")
    rows = []
    for line, minutes, stages in BUDGET:
        seconds = sum(times[stage] for stage in stages) if stages else None
        shown = ", ".join(f"{stage} {times[stage]} s" for stage in stages) or "not built yet"
        rows.append((line, shown, seconds, round(60 * minutes)))
    rows.append(("total", "", times["total"], round(60 * TOTAL_MINUTES)))
    return rows


def render(rows):
    lines = ["| Budget line | Stages | Measured (s) | Budget (s) | |", "|---|---|---|---|---|"]
    for line, shown, seconds, budget in rows:
        measured = "" if seconds is None else str(seconds)
        verdict = "" if seconds is None else ("over" if seconds > budget else "within")
        lines.append(f"| {line} | {shown} | {measured} | {budget} | {verdict} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print each CI stage's time beside its budget line.")
    parser.add_argument("log", help="the output of .ci/run")
    arguments = parser.parse_args(argv)
    try:
        text = Path(arguments.log).read_text()
        print(render(table(stage_times(text))))
    except (OSError, BudgetError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
