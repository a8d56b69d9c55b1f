import argparse
import csv
import json
import math
import re
import sys
import tomllib
from fnmatch import fnmatchcase
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stave.pending import PendingError, read  # noqa: E402

HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(\S+)(?: sample (\d+))?")
LISTED = 10


class ReportError(Exception):
    pass


# INPUTS

def parsed(path, what, kind, parse, errors):
    try:
        return parse(Path(path).read_text())
    except OSError as error:
        raise ReportError(f"{path}: cannot read the {what} ({error.strerror})")
    except (*errors, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: not a {kind} file ({error})")


def read_limits(path):
    limits = parsed(path, "limits file", "TOML", tomllib.loads, (tomllib.TOMLDecodeError,))
    corners = [corner.get("name") for corner in limits.get("corner", [])]
    rows = {}
    for index, spec in enumerate(limits.get("spec", []), 1):
        name = spec.get("name")
        if not isinstance(name, str) or not name:
            raise ReportError(f"{path}: [[spec]] number {index} has no name")
        if name in rows:
            raise ReportError(f"{path}: spec row {name} is defined twice")
        for key in ("min", "max"):
            if key in spec and (isinstance(spec[key], bool) or not isinstance(spec[key], (int, float))):
                raise ReportError(f"{path}: spec row {name} has a {key} that is not a number")
        samples = spec.get("samples")
        if samples is not None:
            if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
                raise ReportError(f"{path}: spec row {name} has samples = {samples!r}, not a positive whole number")
            if "min" not in spec and "max" not in spec:
                raise ReportError(f"{path}: sampled row {name} has neither min nor max")
            # A statistic row is judged on the mean or spread of its samples, which this report does not compute.
            if "statistic" in spec:
                raise ReportError(f"{path}: sampled row {name} is judged by statistic = {spec['statistic']!r}, "
                                  "which this report cannot judge sample by sample")
        rows[name] = spec
    if not rows:
        raise ReportError(f"{path}: no [[spec]] rows")
    return corners, rows


def read_run(path):
    run = parsed(path, "signoff report", "JSON", json.loads, (json.JSONDecodeError,))
    if not isinstance(run, dict):
        raise ReportError(f"{path}: not a signoff report (no object at the top)")
    for key in ("version", "name", "verdict"):
        if not isinstance(run.get(key), str) or not run[key]:
            raise ReportError(f"{path}: no {key} in the signoff report")
    return run


def read_pending(path):
    try:
        return read(path)
    except PendingError as error:
        raise ReportError(str(error))


def read_values(path, corners, rows):
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise ReportError(f"{path}: cannot read the values ({error.strerror})")
    groups = {}
    with handle:
        reader = csv.reader(handle)
        try:
            header = next(reader, None)
            if header != HEADER:
                found = "nothing" if header is None else ",".join(header)
                raise ReportError(f"{path} line 1: the header is {found}, not {','.join(HEADER)}")
            for fields in reader:
                read_line(f"{path} line {reader.line_num}", fields, corners, rows, groups)
        except (csv.Error, UnicodeDecodeError) as error:
            raise ReportError(f"{path} line {reader.line_num}: {error}")
    return groups


def read_line(place, fields, corners, rows, groups):
    if len(fields) != len(HEADER):
        raise ReportError(f"{place}: {len(fields)} columns where {len(HEADER)} are expected")
    row, where, text, _unit, netlist = fields
    if row not in rows:
        raise ReportError(f"{place}: row {row!r} is not in the limits")
    match = WHERE.fullmatch(where)
    if not match or match[1] not in corners:
        raise ReportError(f"{place}: cannot read where {where!r}; a corner of the limits, "
                          "then 'sample N' on a sampled row, is expected")
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ReportError(f"{place}: value {text!r} of row {row} is not a finite number")
    if not netlist:
        raise ReportError(f"{place}: row {row} has no netlist")
    count = rows[row].get("samples")
    if count is None:
        if match[2]:
            raise ReportError(f"{place}: row {row} has no samples in the limits but prints {where!r}")
        return
    if not match[2]:
        raise ReportError(f"{place}: sampled row {row} prints {where!r} without a sample number")
    sample = int(match[2])
    if not 1 <= sample <= count:
        raise ReportError(f"{place}: sample {sample} of row {row} is outside 1 to {count}")
    group = groups.setdefault((row, netlist, match[1]), {})
    group.setdefault(sample, []).append((value, text))


# JUDGEMENT

def pending_reason(run_name, row, pending):
    for key, reason in pending:
        parts = key.split(":", 2)
        if len(parts) < 2 or parts[1] != "spec":
            continue
        if not (fnmatchcase(run_name, parts[0]) or fnmatchcase(run_name, parts[0] + "-*")):
            continue
        if len(parts) == 2 or fnmatchcase(row, parts[2]):
            return reason
    return None


def listing(numbers):
    shown = ", ".join(str(number) for number in numbers[:LISTED])
    if len(numbers) > LISTED:
        shown += f" and {len(numbers) - LISTED} more"
    return shown


def check_complete(path, key, group, count):
    # signoff lists a value printed twice in one run once, so samples may differ in their count of values.
    row, netlist, corner = key
    missing = [sample for sample in range(1, count + 1) if sample not in group]
    if missing:
        raise ReportError(f"{path}: row {row} ({netlist}, {corner}) has no value for sample {listing(missing)} "
                          f"of {count}")


def margin(spec, value):
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


def judge(spec, group):
    met = 0
    worst = math.inf
    misses = []
    for sample in sorted(group):
        sample_met = True
        for value, text in group[sample]:
            distance = margin(spec, value)
            worst = min(worst, distance)
            if distance < 0:
                sample_met = False
                misses.append((sample, text))
        met += sample_met
    return met, worst, misses


# REPORT

def cell(text):
    return str(text).replace("|", "\\|")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(item) for item in row) + " |" for row in rows]
    return lines


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def share(met, total):
    # Round down so that a row with a miss never shows 100.0 %.
    return f"{met} of {total} ({math.floor(1000 * met / total) / 10:.1f} %)"


def build(arguments):
    corners, rows = read_limits(arguments.limits)
    run = read_run(arguments.run)
    pending = read_pending(arguments.pending)
    groups = read_values(arguments.values, corners, rows)

    summary, misses, waiting = [], [], []
    judged = 0
    for row, spec in rows.items():
        count = spec.get("samples")
        if count is None:
            continue
        reason = pending_reason(run["name"], row, pending)
        keys = sorted((key for key in groups if key[0] == row), key=lambda key: (key[1], corners.index(key[2])))
        if not keys:
            if reason is None:
                raise ReportError(f"{arguments.values}: sampled row {row} has no values and is not pending in "
                                  f"{arguments.pending}")
            waiting.append((row, count, "not run", reason))
            continue
        if reason is not None:
            waiting.append((row, count, "run, judged above", reason))
        for key in keys:
            check_complete(arguments.values, key, groups[key], count)
            met, worst, found = judge(spec, groups[key])
            judged += count
            summary.append((row, key[1], key[2], limit_text(spec), spec.get("unit", ""), share(met, count),
                            f"{worst:.6g}"))
            misses += [(row, key[1], key[2], sample, text) for sample, text in found]

    netlists = sorted({key[1] for key in groups})
    lines = [
        "# Monte Carlo samples",
        "",
        f"This file is generated by scripts/mc_report.py from {arguments.values}, {arguments.run}, "
        f"{arguments.limits} and {arguments.pending}. A sample meets its row when every value that it printed "
        "is within the row's limits. The margin is the distance of the row's worst value inside its limit, "
        "and it is negative when that value lies outside.",
        "",
        "## Run",
        "",
    ]
    lines += table(["Item", "Value"], [
        ("Command", f"`{arguments.command}`"),
        ("Signoff version", run["version"]),
        ("Verdict", run["verdict"]),
        ("Release bars", "yes" if run.get("release") else "no"),
        ("Netlists", ", ".join(netlists) if netlists else "none"),
        ("Samples judged", judged),
    ])
    lines += ["", "## Rows", ""]
    if summary:
        lines += table(["Row", "Netlist", "Corner", "Limit", "Unit", "Samples met", "Margin"], summary)
    else:
        lines.append("No sampled row has values.")
    lines += ["", "## Misses", ""]
    if misses:
        lines += table(["Row", "Netlist", "Corner", "Sample", "Value"], misses)
    else:
        lines.append("Every sample meets its row." if summary else "No sample was judged.")
    if waiting:
        lines += ["", "## Pending rows", ""]
        lines += table(["Row", "Samples", "Run", "Reason"], waiting)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the Monte Carlo report of a signoff run.")
    parser.add_argument("--values", default="build/signoff/stave/spec/values.csv")
    parser.add_argument("--run", default="build/signoff/stave/report.json")
    parser.add_argument("--limits", default="signoff/stave.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="reports/monte_carlo.md")
    parser.add_argument("--command", default="signoff run signoff/stave.toml",
                        help="the command line of the signoff run, as the report names it")
    arguments = parser.parse_args(argv)
    try:
        text = build(arguments)
    except ReportError as error:
        print(f"mc_report: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
