"""Antenna violations of the routed block, from OpenROAD's check_antennas on the final odb."""
import re
from pathlib import Path

from stave.block import BlockError
from stave.block.pinaccess import run_openroad
from stave.block.timing import results

FOUND = re.compile(r"^\[INFO ANT-000([12])\] Found (\S+) (net|pin) violations\.$")
RETURNED = re.compile(r"^--antenna_nets (\S*)$")
NET = re.compile(r"^Net: (\S+)$")
PIN = re.compile(r"^  Pin: +(\S+) \((\S+)\)$")
LAYER = re.compile(r"^    Layer: (\S+)$")
RATIO = re.compile(r"^      (Partial|Cumulative) (?:side )?area ratio: +(-?\d+(?:\.\d+)?)$")
REQUIRED = re.compile(r"^      Required ratio: +(-?\d+(?:\.\d+)?) \((Gate|Cumulative|Side|Cumulative side) area\)"
                      r" ?(\(VIOLATED\))? *$")
KINDS = {"1": "pin", "2": "net"}


def script(odb, report):
    lines = [
        f"read_db {{{Path(odb).resolve()}}}",
        f"set nets [check_antennas -report_file {{{Path(report).resolve()}}}]",
        'puts "--antenna_nets $nets"',
    ]
    return "\n".join(lines) + "\n"


def log_counts(text, where):
    """Net and pin violations as check_antennas printed them, and the count that it returned."""
    found = {}
    returned = []
    for line in text.splitlines():
        match = FOUND.match(line.strip())
        if match:
            kind = match.group(3)
            if KINDS[match.group(1)] != kind:
                raise BlockError(f"{where}: {line.strip()!r} counts {kind}s under the other message")
            if kind in found:
                raise BlockError(f"{where}: check_antennas printed its {kind} violations twice")
            found[kind] = count(match.group(2), f"{kind} violations", where)
            continue
        match = RETURNED.match(line.strip())
        if match:
            returned.append(count(match.group(1), "the returned count", where))
    for kind in ("net", "pin"):
        if kind not in found:
            raise BlockError(f"{where}: check_antennas printed no count of {kind} violations")
    if len(returned) != 1:
        raise BlockError(f"{where}: the count that check_antennas returned appears {len(returned)} times, not once")
    if returned[0] != found["net"]:
        raise BlockError(f"{where}: check_antennas returned {returned[0]} but printed {found['net']} net violations")
    return found


def count(value, what, where):
    if not value.isdigit():
        raise BlockError(f"{where}: {what} is {value!r}, not a count")
    return int(value)


def report_violations(text, where):
    """(net, instance pin, master, layer) of every violated ratio in a check_antennas report."""
    violations = []
    net = pin = layer = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if match := NET.match(line):
            net, pin, layer = match.group(1), None, None
        elif match := PIN.match(line):
            if net is None:
                raise BlockError(f"{where}:{number}: a pin before any net")
            pin, layer = match.groups(), None
        elif match := LAYER.match(line):
            if pin is None:
                raise BlockError(f"{where}:{number}: a layer before any pin")
            layer = match.group(1)
        elif RATIO.match(line):
            if layer is None:
                raise BlockError(f"{where}:{number}: a ratio before any layer")
        elif match := REQUIRED.match(line):
            if layer is None:
                raise BlockError(f"{where}:{number}: a ratio before any layer")
            if match.group(3):
                violations.append((net, *pin, layer))
        else:
            raise BlockError(f"{where}:{number}: unreadable antenna report line: {line!r}")
    return violations


def read(log_text, report_text, where):
    found = log_counts(log_text, where)
    violations = report_violations(report_text, where)
    nets = {violation[0] for violation in violations}
    pins = {violation[:3] for violation in violations}
    if (len(nets), len(pins)) != (found["net"], found["pin"]):
        raise BlockError(f"{where}: the report holds {len(nets)} nets and {len(pins)} pins in violation, the log "
                         f"{found['net']} and {found['pin']}")
    return {"net_violations": found["net"], "pin_violations": found["pin"], "violations": violations}


def check(found, where):
    if found["violations"]:
        first = found["violations"][0]
        raise BlockError(f"{where}: {found['net_violations']} nets and {found['pin_violations']} pins break an "
                         f"antenna ratio, the first net {first[0]} at {first[1]} ({first[2]}) on {first[3]}")


def run(run_folder, out):
    """check_antennas on the block's 6_final.odb, read."""
    odb = results(run_folder) / "6_final.odb"
    if not odb.is_file():
        raise BlockError(f"{odb}: missing, so the antennas cannot be checked")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    report = out / "antennas.rpt"
    tcl = out / "antennas.tcl"
    tcl.write_text(script(odb, report))
    log = out / "antennas.log"
    text = run_openroad(tcl, log, "check_antennas")
    if not report.is_file():
        raise BlockError(f"{report}: check_antennas wrote no report")
    return read(text, report.read_text(), str(log))
