"""Worst setup and hold slack of the routed block per corner, from OpenSTA, with its worst path recalculated."""
import math
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

from liberty.parser import parse_liberty

from stave.block import BlockError
from stave.block.pinaccess import platform
from stave.char.figures import interpolate

ROOT = Path(__file__).resolve().parents[2]
PLATFORM = "ihp-sg13g2"
DESIGN = "stave_central"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
VARIANTS = ("stave", "kit")
TIME_OUT = 300

# The report's four digits alone allow up to 1.2 % between sta and the table
# on the smallest loads of the path; 3 % stays under the 7.9 % by which rise
# and fall differ on its closest arc (maj3 C to Y at slow).
TOLERANCE = 0.03

NUMBER = re.compile(r"-?\d+(?:\.\d+)?")
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
HEADER = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")
DASHES = re.compile(r"^-+$")
KEYS = ("Startpoint:", "Endpoint:", "Path Group:", "Path Type:")
PIN = re.compile(r"^([\^v]) (\S+) \((\S+)\)$")
CLOCK_EDGE = re.compile(r"^clock (\S+) \((rise|fall) edge\)$")
LABELS = re.compile(
    r"^(?:[\^v] )?(clock network delay \((propagated|ideal)\)|clock reconvergence pessimism|input external delay"
    r"|output external delay|library (setup|hold) time|data arrival time|data required time|slack \((MET|VIOLATED)\))$"
)
CREATE_CLOCK = re.compile(r"^create_clock\b.*\s-period\s+(\S+)")
EDGES = {"^": "cell_rise", "v": "cell_fall"}
AXES = {"index_1": "input_net_transition", "index_2": "total_output_net_capacitance"}


class Stage(NamedTuple):
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_edge: str
    output_edge: str
    input_slew_ns: float
    load_pf: float
    delay_ns: float


def kit_liberty(corner):
    return platform() / "lib" / f"sg13g2_stdcell_{corner}.lib"


def stave_liberty(corner):
    return ROOT / "lib" / f"stave_{corner}.lib"


def results(run_folder, design=DESIGN):
    return Path(run_folder) / "results" / PLATFORM / design / "base"


# SCRIPT
def sta_script(run_folder, design, libs):
    """The OpenSTA script of one corner: libs in order, then the final netlist, constraints and parasitics."""
    base = results(run_folder, design)
    needed = [Path(lib) for lib in libs] + [base / f"6_final.{kind}" for kind in ("v", "sdc", "spef")]
    if not libs:
        raise BlockError(f"{base}: no Liberty given for the timing run")
    for path in needed:
        if not path.is_file():
            raise BlockError(f"{path}: missing, so the block cannot be timed")

    lines = [f"read_liberty {{{Path(lib).resolve()}}}" for lib in libs]
    lines += [
        f"read_verilog {{{(base / '6_final.v').resolve()}}}",
        f"link_design {design}",
        f"read_sdc {{{(base / '6_final.sdc').resolve()}}}",
        f"read_spef {{{(base / '6_final.spef').resolve()}}}",
        "set_propagated_clock [all_clocks]",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        'puts "--check_setup"',
        "check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay -loops",
        'puts "--end"',
        "report_checks -path_delay max -fields {slew cap input_pin} -digits 4",
    ]
    return "\n".join(lines) + "\n"


def run_sta(script_path, log_path):
    """Runs sta on the script in the script's folder, keeps stdout and stderr in log_path and returns them."""
    script_path = Path(script_path)
    log_path = Path(log_path)
    try:
        done = subprocess.run(["sta", "-no_splash", "-exit", str(script_path.resolve())], cwd=script_path.parent,
                              capture_output=True, text=True, timeout=TIME_OUT)
    except FileNotFoundError:
        raise BlockError(f"{script_path}: sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"{script_path}: sta did not end within {TIME_OUT} s") from None
    text = done.stdout + done.stderr
    log_path.write_text(text)
    if done.returncode != 0:
        raise BlockError(f"{script_path}: sta exited with {done.returncode}, see {log_path}")
    return text


# REPORT
def number(value, what, where):
    if not NUMBER.fullmatch(value):
        raise BlockError(f"{where}: {what} is {value!r}, not a number")
    return float(value)


def sections(text, where):
    lines = text.splitlines()
    for marker in ("--check_setup", "--end"):
        if lines.count(marker) != 1:
            raise BlockError(f"{where}: marker {marker} appears {lines.count(marker)} times, not once")
    start, end = lines.index("--check_setup"), lines.index("--end")
    if end < start:
        raise BlockError(f"{where}: --end comes before --check_setup")
    return lines[:start], lines[start + 1:end], lines[end + 1:]


def worst_slacks(lines, where):
    found = {}
    for line in lines:
        if not line.strip():
            continue
        match = WORST.match(line.strip())
        if not match:
            raise BlockError(f"{where}: unexpected line before check_setup: {line.strip()!r}")
        if match.group(1) in found:
            raise BlockError(f"{where}: worst slack {match.group(1)} is printed twice")
        found[match.group(1)] = number(match.group(2), f"worst slack {match.group(1)}", where)
    for kind in ("max", "min"):
        if kind not in found:
            raise BlockError(f"{where}: no worst slack {kind} line")
    return found


def columns(header):
    return {name: header.index(name) + len(name) for name in ("Cap", "Slew", "Delay", "Time")}


def row(line, ends, where):
    """The numbers of one path line by column, and its description."""
    split = ends["Time"]
    figures = {}
    for match in re.finditer(r"\S+", line[:split]):
        names = [name for name, end in ends.items() if end == match.end()]
        if not names:
            raise BlockError(f"{where}: path line out of its columns: {line.strip()!r}")
        figures[names[0]] = number(match.group(), names[0], where)
    description = line[split:].strip()
    if not (PIN.match(description) or CLOCK_EDGE.match(description) or LABELS.match(description)):
        raise BlockError(f"{where}: unreadable path line: {line.strip()!r}")
    return figures, description


def path_rows(lines, where):
    rows = []
    ends = None
    for line in lines:
        stripped = line.strip()
        if not stripped or DASHES.match(stripped) or stripped.startswith(KEYS):
            continue
        if HEADER.match(line):
            if ends is not None:
                raise BlockError(f"{where}: more than one path in the report")
            ends = columns(line)
            continue
        if ends is None:
            raise BlockError(f"{where}: unreadable line before the path: {stripped!r}")
        rows.append(row(line, ends, where))
    if ends is None:
        raise BlockError(f"{where}: no path report")
    return rows


def stages(arrival, where):
    """Every cell arc of the arrival part: an instance's input pin line followed by its output pin line."""
    found = []
    entry = None
    for figures, description in arrival:
        match = PIN.match(description)
        if not match or "/" not in match.group(2):
            entry = None
            continue
        edge, pin, cell = match.groups()
        instance, name = pin.rsplit("/", 1)
        missing = [column for column in ("Slew", "Delay") if column not in figures]
        if missing:
            raise BlockError(f"{where}: no {missing[0].lower()} on path pin {pin}")
        if "Cap" not in figures:
            entry = (instance, name, edge, figures["Slew"])
            continue
        if entry is None or entry[0] != instance:
            raise BlockError(f"{where}: output {pin} on the path has no input pin of its instance before it")
        found.append(Stage(instance, cell, entry[1], name, entry[2], edge, entry[3], figures["Cap"], figures["Delay"]))
        entry = None
    return found


def read_sta(text, where):
    """The worst slacks, unconstrained endpoints, clock period and worst path stages of one sta log."""
    before, check, after = sections(text, where)
    slacks = worst_slacks(before, where)

    unconstrained = [line.strip() for line in check if line.strip()]
    if unconstrained:
        raise BlockError(f"{where}: check_setup reports {unconstrained[0]!r}")

    rows = path_rows(after, where)
    if not rows or not rows[-1][1].startswith("slack ("):
        last = rows[-1][1] if rows else "nothing"
        raise BlockError(f"{where}: the path ends in {last!r}, not in its slack")
    descriptions = [description for _, description in rows]
    if "data arrival time" not in descriptions or "data required time" not in descriptions or (
            descriptions.index("data arrival time") > descriptions.index("data required time")):
        raise BlockError(f"{where}: the path has no data arrival time before its required time")
    split = descriptions.index("data arrival time")
    arrival, required = rows[:split], rows[split + 1:]

    path_slack = rows[-1][0].get("Time")
    if path_slack is None or abs(path_slack - slacks["max"]) > 5e-5:
        raise BlockError(f"{where}: the reported path has slack {path_slack}, the worst setup slack is {slacks['max']}")

    # Launch and capture edges
    edges = []
    for part in (arrival, required):
        times = [figures.get("Time") for figures, description in part if CLOCK_EDGE.match(description)]
        if not times or times[0] is None:
            raise BlockError(f"{where}: no clock edge line in the path")
        edges.append(times[0])
    if edges[0] != 0:
        raise BlockError(f"{where}: the path is launched at {edges[0]} ns, not at the clock's first edge")

    found = stages(arrival, where)
    if not found:
        raise BlockError(f"{where}: no cell stage on the worst path")
    return {
        "setup_slack_ns": slacks["max"],
        "hold_slack_ns": slacks["min"],
        "unconstrained": unconstrained,
        "clock_period_ns": edges[1] - edges[0],
        "stages": found,
    }


def sdc_period(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from None
    periods = [match.group(1) for match in map(CREATE_CLOCK.match, lines) if match]
    if len(periods) != 1:
        raise BlockError(f"{path}: {len(periods)} create_clock lines with a period, not one")
    return number(periods[0], "clock period", path)


# LIBERTY
def text(value):
    return str(value).strip('"')


def read_tables(liberty_path):
    """{cell: {(input, output, 'cell_rise' or 'cell_fall'): (slews, loads, values)}} of a Liberty file."""
    try:
        source = Path(liberty_path).read_text()
    except OSError as error:
        raise BlockError(f"cannot read Liberty {liberty_path}: {error.strerror}") from None
    try:
        library = parse_liberty(source)
    except Exception as error:
        raise BlockError(f"cannot parse Liberty {liberty_path}: {error}") from None

    time_unit, load_unit = library["time_unit"], library["capacitive_load_unit"]
    if time_unit is None or load_unit is None or text(time_unit) != "1ns" or [
            text(value).lower() for value in load_unit] != ["1", "pf"]:
        raise BlockError(f"{liberty_path}: units are {time_unit} and {load_unit}, "
                         "not 1ns and 1 pF as in the sta report")

    templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template")}
    cells = {}
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        arcs = {}
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for related in text(timing["related_pin"] or "").split():
                    for kind in EDGES.values():
                        for table in timing.get_groups(kind):
                            key = (related, text(pin.args[0]), kind)
                            where = f"{liberty_path}: {name} {kind} of {key[1]} from {related}"
                            if key in arcs:
                                raise BlockError(f"{where}: more than one table")
                            arcs[key] = lookup_table(table, templates, where)
        cells[name] = arcs
    return cells


def lookup_table(table, templates, where):
    template = templates.get(text(table.args[0])) if table.args else None
    if template is None:
        raise BlockError(f"{where}: table has no template")
    for variable, expected in (("variable_1", AXES["index_1"]), ("variable_2", AXES["index_2"])):
        if text(template[variable]) != expected:
            raise BlockError(f"{where}: template {variable} is {template[variable]}, not {expected}")
    axes = []
    for name in AXES:
        group = table if table[name] is not None else template
        if group[name] is None:
            raise BlockError(f"{where}: no {name}")
        values = [float(value) for value in group.get_array(name).flatten()]
        if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise BlockError(f"{where}: {name} {values} is not a rising axis of two or more points")
        axes.append(values)
    values = table.get_array("values")
    if values.shape != (len(axes[0]), len(axes[1])):
        raise BlockError(f"{where}: values are {values.shape}, index is {len(axes[0])}x{len(axes[1])}")
    return axes[0], axes[1], values.tolist()


# RECALCULATION
def stage_differences(found, liberty_path):
    """(stage, delay from our Liberty, relative difference) of every stave_* stage."""
    cells = read_tables(liberty_path)
    rows = []
    for stage in found:
        if not stage.cell.startswith("stave_"):
            continue
        where = f"{liberty_path}: {stage.instance} ({stage.cell}) {stage.input_pin} -> {stage.output_pin}"
        if stage.cell not in cells:
            raise BlockError(f"{where}: the cell is not in the Liberty")
        if stage.output_edge not in EDGES:
            raise BlockError(f"{where}: output edge {stage.output_edge!r} is neither ^ nor v")
        kind = EDGES[stage.output_edge]
        arc = cells[stage.cell].get((stage.input_pin, stage.output_pin, kind))
        if arc is None:
            raise BlockError(f"{where}: no {kind} table for this arc")
        slews, loads, values = arc
        try:
            ours = interpolate(values, slews, loads, stage.input_slew_ns, stage.load_pf, extrapolate=True)
        except ValueError as error:
            raise BlockError(f"{where}: {error}") from None
        if not math.isfinite(ours) or ours <= 0:
            raise BlockError(f"{where}: the table gives {ours} ns")
        rows.append((stage, ours, abs(stage.delay_ns - ours) / ours))
    if not rows:
        raise BlockError(f"{liberty_path}: no stave_* stage on the path to recalculate")
    return rows


def check_stages(found, liberty_path, tolerance=TOLERANCE):
    """The worst relative difference between OpenSTA's stave_* stage delays and our own table lookup."""
    rows = stage_differences(found, liberty_path)
    stage, ours, worst = max(rows, key=lambda entry: entry[2])
    if worst > tolerance:
        raise BlockError(
            f"{liberty_path}: {stage.instance} ({stage.cell}) {stage.input_pin}{stage.input_edge} -> "
            f"{stage.output_pin}{stage.output_edge} takes {stage.delay_ns:.4f} ns in sta and {ours:.4f} ns from "
            f"the table, {worst:.1%} apart, beyond {tolerance:.1%}"
        )
    return worst


# CORNER
def check_period(figures, sdc, where):
    period = sdc_period(sdc)
    if abs(period - figures["clock_period_ns"]) > 5e-5:
        raise BlockError(f"{where}: the path's capture edge is {figures['clock_period_ns']} ns after its launch, "
                         f"{sdc} sets a period of {period} ns")


def corner_timing(run_folder, variant, corner, out_folder):
    """Times one variant's routed block at one corner; the figures for the report."""
    if variant not in VARIANTS:
        raise BlockError(f"variant {variant!r} is not one of {VARIANTS}")
    if corner not in CORNERS:
        raise BlockError(f"corner {corner!r} is not one of {CORNERS}")
    libs = [kit_liberty(corner)]
    if variant == "stave":
        libs.append(stave_liberty(corner))
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)

    # The platform has a single RCX rule set, so one SPEF serves both corners.
    name = f"{variant}_{corner}"
    script = out_folder / f"{name}.tcl"
    script.write_text(sta_script(run_folder, DESIGN, libs))
    log = out_folder / f"{name}.log"
    where = f"{log} ({variant} {corner})"
    figures = read_sta(run_sta(script, log), where)
    check_period(figures, results(run_folder) / "6_final.sdc", where)

    # The kit cells' tables are not ours to check. On these short nets the
    # SPEF run agrees with the Cap column to 0.5 %, so OpenSTA's effective
    # capacitance needs no second run on pin caps only.
    figures.update(variant=variant, corner=corner, stage_difference=None)
    if variant == "stave":
        figures["stage_difference"] = check_stages(figures["stages"], libs[-1])
    return figures
