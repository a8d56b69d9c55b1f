import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stave.char import deck, run  # noqa: E402
from stave.char.cells import corners, make_cell, verilog_function  # noqa: E402
from stave.char.run import CharError  # noqa: E402

CELL = "stave_maj3_1"
BENCH = "voter"
ROW = "voter_threshold"
CORNER = "typ_1p20V_25C"
TEMPLATE = ROOT / "benches/voter_dc.sp"
PORTS = ["Y", "A", "B", "C", "VDD", "VSS"]

# Print order of benches/voter.sp and benches/voter_dc.sp
CASES = [
    ("A", "B = 0, C = 1"),
    ("A", "B = 1, C = 0"),
    ("B", "A = 0, C = 1"),
    ("B", "A = 1, C = 0"),
    ("C", "A = 0, B = 1"),
    ("C", "A = 1, B = 0"),
]

# TOLERANCE
# The bench interpolates Y linearly on a 1 mV sweep, and through both stages Y swings most of the way to the rail
# within a few mV, so its readings lie up to 4e-5 of VDD from the bisection.
# The closest values that must still be told apart are B's threshold and one less it, about 1e-3 of VDD apart.
# B's and C's two splits lie under 2e-4 of VDD apart, so an exchanged split of B or of C is not caught.
TOLERANCE = 2e-4

# ngspice in batch mode exits 0 after a failed analysis, so its log is read for these as well.
TROUBLE = re.compile(r"error|aborted|iteration limit|singular", re.IGNORECASE)


class CheckError(Exception):
    """An input or a run that gives no value to compare."""


# BENCH VALUES
def bench_values(path, row=ROW, corner=CORNER):
    """The values that signoff kept for the row at the corner, in print order."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise CheckError(f"{path}: header is not row,where,value,unit,netlist")

    found, netlists = [], set()
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise CheckError(f"{path}, line {number}: {len(line)} fields, not 5")
        if line[0] != row or line[1] != corner:
            continue
        try:
            value = float(line[2])
        except ValueError:
            raise CheckError(f"{path}, line {number}: '{line[2]}' is not a number") from None
        if not math.isfinite(value):
            raise CheckError(f"{path}, line {number}: '{line[2]}' is not a finite number")
        found.append(value)
        netlists.add(line[4])
    return found, netlists


def printed_values(log, name="threshold_frac"):
    """Every value that a bench log prints as 'name = number', in order."""
    found = []
    for line in Path(log).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            try:
                found.append(float(words[2]))
            except ValueError:
                raise CheckError(f"{log}: unreadable line: {line.strip()}") from None
    return found


def restored(kept, log, count=len(CASES)):
    """The full print order when signoff kept fewer than count values.

    signoff keeps one copy of a value that a run prints twice, and on the schematic C's two splits print the same
    number, so values.csv holds five. The run's own log then gives all six, and it is taken only if keeping the first
    copy of each of its values gives exactly what values.csv holds.
    """
    if len(kept) == count:
        return kept
    if not Path(log).is_file():
        raise CheckError(f"values.csv holds {len(kept)} {ROW} values at {CORNER}, not {count}, and there is no {log}")
    printed = printed_values(log)
    if len(printed) != count or list(dict.fromkeys(printed)) != kept:
        raise CheckError(f"values.csv holds {len(kept)} {ROW} values at {CORNER}, not {count}, "
                         f"and {log} does not account for the missing ones")
    return printed


# SECOND SIMULATION
def cell_for(netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"{netlist}: no such netlist")
    model = ROOT / f"cells/maj3/{CELL}.v"
    output, inputs, function = verilog_function(model, CELL)
    cell = make_cell(CELL, netlist, output, inputs, function, None, kit=False)
    if cell.ports != PORTS:
        raise CheckError(f"{netlist}: {CELL} has ports {' '.join(cell.ports)}, the deck connects {' '.join(PORTS)}")
    return cell


def typical():
    for corner in corners():
        if corner.name == CORNER:
            return corner
    raise CheckError(f"no corner {CORNER} in the limits")


def dc_text(cell, corner, template=TEMPLATE):
    body = Path(template).read_text().splitlines()[1:]
    title = f"{cell.name} thresholds by bisection at {corner.name}"
    return "\n".join(deck.preamble(cell, corner, title) + body) + "\n"


def dc_values(netlist, work):
    """The six thresholds from bisection on operating points, as fractions of VDD."""
    cell = cell_for(netlist)
    corner = typical()
    where = (cell.name, corner.name, "thresholds by bisection")
    folder = run.prepare(cell, work, dc_text(cell, corner))
    log = run.simulated(folder, where)
    trouble = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise CharError(*where, f"ngspice reported '{trouble[0]}', see {folder / 'ngspice.log'}")
    rows = run.result_lines(log, len(CASES), where)

    found = []
    for index, (pin, split) in enumerate(CASES):
        threshold, y_low, y_high, supply = run.numbers(rows[index], 4, where)
        if not abs(supply - corner.vdd) < 1e-6:
            raise CharError(*where, f"supply read as {supply} V, not {corner.vdd} V")
        if not y_low < supply / 2 < y_high:
            raise CharError(*where, f"{pin} with {split}: Y is {y_low:.4g} V with {pin} low and {y_high:.4g} V with "
                            f"{pin} high, so it does not rise through VDD/2")
        found.append(threshold)
    return found


# COMPARISON
def compare(bench, second, tolerance=TOLERANCE):
    """Rows (input, split, bench, second simulation, difference) and the failures, one line each."""
    if len(bench) != len(CASES) or len(second) != len(CASES):
        raise CheckError(f"need {len(CASES)} values from each simulation, have {len(bench)} and {len(second)}")
    rows, failures = [], []
    for (pin, split), first, other in zip(CASES, bench, second):
        difference = other - first
        rows.append((pin, split, first, other, difference))
        if not abs(difference) <= tolerance:
            failures.append(f"{pin} with {split}: bench {first:.6f}, bisection {other:.6f}, "
                            f"{difference:+.6f} against ±{tolerance:g}")
    return rows, failures


def alike(values, tolerance=TOLERANCE):
    """Pairs of cases whose values lie too close together for an exchange of the two to be caught."""
    return [(first, second) for first in range(len(values)) for second in range(first + 1, len(values))
            if abs(values[first] - values[second]) <= 2 * tolerance]


def report(rows, failures, values, netlists, netlist, work, from_log):
    kind = ", ".join(sorted(netlists))
    bench = [row[2] for row in rows]
    lines = [
        "# Voter switching thresholds",
        "",
        f"This file is generated by `python scripts/voter_threshold.py`. The bench column holds the {ROW} values "
        f"at {CORNER} that signoff kept in {values} (netlist: {kind}), from benches/voter.sp, which reads each "
        "threshold from a DC sweep in 1 mV steps. The bisection column is a second simulation, benches/voter_dc.sp on "
        f"{netlist} in {work}, which halves the bracket of each threshold on operating points. Values are fractions "
        f"of VDD, and each pair must agree within {TOLERANCE:g}.",
        "",
    ]
    if from_log:
        lines += [f"signoff keeps one copy of a value that a run prints twice, so the bench column was read from "
                  f"{from_log}, whose values, each kept once, are exactly those of values.csv.", ""]
    lines += [
        "| Input | Other inputs | Bench | Bisection | Difference |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {pin} | {split} | {first:.6f} | {other:.6f} | {difference:+.6f} |"
              for pin, split, first, other, difference in rows]
    lines.append("")
    if failures:
        lines += ["Mismatches:", ""] + [f"- {failure}" for failure in failures]
    else:
        lines.append("All six pairs agree.")
    close = [f"{CASES[first][0]} with {CASES[first][1]} and {CASES[second][0]} with {CASES[second][1]} "
             f"({abs(bench[first] - bench[second]):.1e} apart)" for first, second in alike(bench)]
    if close:
        lines += ["", "These pairs of bench values lie within twice the tolerance of each other, so an exchange "
                  f"within a pair would not be caught: {'; '.join(close)}."]
    return "\n".join(lines) + "\n"


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python scripts/voter_threshold.py")
    parser.add_argument("--values", default="build/signoff/stave/spec/values.csv")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--out", default="reports/voter_threshold.md")
    parser.add_argument("--work", default="build/voter_dc")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.unlink(missing_ok=True)
    try:
        kept, netlists = bench_values(args.values)
        if not kept:
            raise CheckError(f"{args.values}: no {ROW} value at {CORNER}")
        log = Path(args.values).parent / BENCH / CORNER / "run.log"
        bench = restored(kept, log)
        second = dc_values(args.netlist, args.work)
        rows, failures = compare(bench, second)
    except (CheckError, CharError, ValueError, KeyError, OSError, RuntimeError) as error:
        print(f"voter threshold check FAILED: {error}", file=sys.stderr)
        return 1

    out.parent.mkdir(parents=True, exist_ok=True)
    from_log = log if len(kept) != len(bench) else None
    out.write_text(report(rows, failures, args.values, netlists, args.netlist, args.work, from_log))
    for pin, split, first, other, difference in rows:
        print(f"{pin} with {split}: bench {first:.6f}, bisection {other:.6f}, {difference:+.6f}")
    for failure in failures:
        print(f"FAILED {failure}", file=sys.stderr)
    print(f"{len(rows) - len(failures)} of {len(rows)} thresholds agree within {TOLERANCE:g}; wrote {out}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
