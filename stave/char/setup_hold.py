"""Setup and hold of stave_dff_1 searched again in decks of their own, at a time step and at half of it, and set
beside the Liberty (Cells, section Setup and hold).

Each trial is one ngspice run. The flip-flop stores its first value by a fast clock pulse, D and the counted clock
edge follow with the point's ramps, 0.5 ns after the pulse or for a hold 2 ns after D took the level that it keeps,
and Q is judged 0.5 ns after the later of the two ramps. A point first runs its
settled trial, with the whole D ramp 0.5 ns clear of the whole clock ramp, and a trial works when Q ends within
0.1 VDD of the value expected and crossed half VDD no later than 1.1 times the settled clock to Q. The search starts
with the two trials at the Liberty value plus and minus its allowance, 5 % of it or 2 ps, the greater.
"""
import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import deck, figures, run
from .cells import corners, only, subckt_ports, unquoted
from .crosscheck import Flop, judge
from .kickback import ngspice_version
from .run import CharError

CELL = "stave_dff_1"

# Allowance of the Liberty against a simulation: 5 % or 2 ps, the greater
SHARE = 0.05
FLOOR_NS = 0.002

# Largest time step of the search, and its half, at which the two trials a tenth of the allowance outside the
# search's last bracket must still work and fail. The characteriser's own deck gave the same boundaries at 2 ps and
# at 1 ps at the five points it missed at 20 ps.
STEP_NS = 0.002
HALVED_NS = STEP_NS / 2
TENTH = 0.1

# The search ends when its bracket is this share of the allowance wide; it may widen the first bracket this often.
RESOLUTION = 1 / 16
WIDENINGS = 6

# Every PWL corner lies half a grid step off a whole number of grid steps, and so off every multiple of each time
# step: ngspice stopped with "timestep too small" at a corner that lay on a whole number of steps.
GRID_NS = 0.00005

START_NS = 0.1
TAIL_NS = 0.05

@dataclass(frozen=True)
class Point:
    corner: str
    kind: str  # setup or hold
    edge: str  # D rise or fall
    data_slew: float
    clock_slew: float

    @property
    def label(self):
        return f"{self.corner} {self.kind} D {self.edge} at D {self.data_slew} ns, CLK {self.clock_slew} ns"


TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
FAST, MIDDLE, SLOWEST = 0.0186, 0.3294, 2.5074


def points():
    """The five points that the characteriser missed at a 20 ps step, and three more, so that each kind and D edge
    is checked at the typical corner and each kind at the slow one."""
    return [
        Point(TYP, "hold", "fall", MIDDLE, MIDDLE),
        Point(TYP, "hold", "fall", SLOWEST, FAST),
        Point(TYP, "setup", "fall", SLOWEST, FAST),
        Point(TYP, "setup", "fall", FAST, FAST),
        Point(SLOW, "hold", "fall", FAST, FAST),
        Point(TYP, "setup", "rise", FAST, FAST),
        Point(TYP, "hold", "rise", FAST, FAST),
        Point(SLOW, "setup", "rise", MIDDLE, MIDDLE),
    ]


def allowance(table_ns):
    return max(SHARE * abs(table_ns), FLOOR_NS)


# DECK
def on_grid(time_ns):
    return (round(time_ns / GRID_NS - 0.5) + 0.5) * GRID_NS


def pwl(name, vdd, first, ramps):
    """PWL source from level first (0 or 1) with a straight ramp at each (start, length) in ns."""
    corners, level = [(0.0, first)], first
    for start, length in ramps:
        begin, end = on_grid(start), on_grid(start + length)
        if not begin > corners[-1][0]:
            raise ValueError(f"{name}: a ramp at {begin:.6f} ns begins before the one ahead of it has ended")
        corners += [(begin, level), (end, 1 - level)]
        level = 1 - level
    return f"v{name} {name} 0 pwl({' '.join(f'{moment:.6f}n {vdd * value:g}' for moment, value in corners)})"


@dataclass
class Timing:
    clock: list  # (start, length) of each clock ramp, in ns
    data: list
    data_first: int
    before: int  # Q before the counted edge
    expect: int  # Q after it
    edge_ns: float  # half swing of the counted clock ramp
    check_ns: float


def settle_offset(point):
    """Offset of the settled trial: the whole D ramp deck.SETTLE_NS clear of the whole clock ramp."""
    return (deck.ramp(point.clock_slew) + deck.ramp(point.data_slew)) / 2 + deck.SETTLE_NS


def timing(point, offset):
    """Ramps of one trial at offset ns: D before the counted edge for a setup, after it for a hold."""
    clock_ramp, data_ramp = deck.ramp(point.clock_slew), deck.ramp(point.data_slew)
    fast, quiet = deck.FAST_NS, deck.SETTLE_NS
    pulse = [(START_NS, fast), (START_NS + fast + deck.INIT_HIGH_NS, fast)]
    free = START_NS + 2 * fast + deck.INIT_HIGH_NS + quiet
    old = 0 if point.edge == "rise" else 1
    if point.kind == "setup":
        edge = free + max(clock_ramp / 2, offset + data_ramp / 2)
        data = [(edge - offset - data_ramp / 2, data_ramp)]
        first, before, expect = old, old, 1 - old
        last = max(edge + clock_ramp / 2, edge - offset + data_ramp / 2)
    elif point.kind == "hold":
        # D takes the value to keep deck.KEPT_NS before either ramp under test and leaves it offset ns after the edge
        edge = free + data_ramp + deck.KEPT_NS + max(clock_ramp / 2, data_ramp / 2 - offset)
        data = [(free, data_ramp), (edge + offset - data_ramp / 2, data_ramp)]
        first, before, expect = 1 - old, 1 - old, old
        last = max(edge + clock_ramp / 2, edge + offset + data_ramp / 2)
    else:
        raise ValueError(f"{point.kind} is not setup or hold")
    clock = pulse + [(edge - clock_ramp / 2, clock_ramp)]
    return Timing(clock, data, first, before, expect, edge, last + deck.CAPTURE_NS)


def flop_of(netlist, name=CELL):
    """The flip-flop on its extracted netlist; its ports must be CLK, D, Q and the supplies."""
    netlist = Path(netlist)
    if not netlist.exists():
        raise CharError(name, "-", "netlist", f"no extracted netlist {netlist}")
    nodes = {"CLK": "clk", "D": "d", "Q": "q", "VDD": "vdd", "VSS": "vss"}
    ports = subckt_ports(netlist, name)
    if sorted(ports) != sorted(nodes):
        raise CharError(name, "-", "netlist", f"ports {ports} are not {sorted(nodes)}")
    return Flop(name, netlist, [nodes[port] for port in ports])


def trial_deck(flop, corner, point, offset, step):
    """One trial; the deck text and its Timing."""
    times = timing(point, offset)
    vdd = corner.vdd
    half = deck.DELAY * vdd
    since = times.clock[-1][0]
    direction = "rise" if times.expect else "fall"
    lines = [
        f"* {flop.name} {point.kind} D {point.edge} at {offset * 1e3:.3f} ps, D {point.data_slew} ns, "
        f"CLK {point.clock_slew} ns, {corner.name}, step {step * 1e3:g} ps",
        *corner.models(),
        f".temp {corner.temp}",
        f'.include "{flop.netlist.name}"',
        f"vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"xdut {' '.join(flop.nodes)} {flop.name}",
        pwl("clk", vdd, 0, times.clock),
        pwl("d", vdd, times.data_first, times.data),
        f"cq q 0 {deck.LOADS_PF[0]}p",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"tran {step}n {times.check_ns + TAIL_NS}n 0 {step}n",
        "let before = -1",
        f"meas tran before find v(q) at={since}n",
        "let after = -1",
        f"meas tran after find v(q) at={times.check_ns}n",
        "let crossing = -1",
        f"meas tran crossing when v(q)={half} {direction}=1 td={since}n",
        'echo "stave 0 $&before $&after $&crossing"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", times


def parse_trial(log, where, vdd, times):
    """Clock to Q in ns when Q ended at the level expected and crossed half VDD, else None; CharError if Q did not
    stand at the level before the counted edge."""
    before, after, crossing = run.numbers(run.result_lines(log, 1, where)[0], 3, where)
    limit = deck.CAPTURED * vdd
    if abs(before - times.before * vdd) > limit:
        raise CharError(*where, f"Q at {before:.4g} V before the counted edge, not {times.before * vdd:g} V")
    if abs(after - times.expect * vdd) > limit or crossing <= 0:
        return None
    return crossing * 1e9 - times.edge_ns


# SEARCH
def search(clock_q, table, settle):
    """The boundary near table by trials clock_q(offset) -> clock to Q in ns or None.

    Returns (settled clock to Q, works, fails, held, trials): the boundary lies above fails and at or below works,
    held says whether it lies within the allowance of table, and trials lists (offset, clock to Q) in order.
    """
    trials = []

    def trial(offset):
        delay = clock_q(offset)
        trials.append((offset, delay))
        return delay

    settled = trial(settle)
    if settled is None or settled <= 0:
        raise ValueError(f"the settled trial at {settle * 1e3:.2f} ps did not take Q")

    def good(offset):
        if offset >= settle:
            raise ValueError(f"the search reached the settled offset {settle * 1e3:.2f} ps")
        return judge(trial(offset), settled)

    margin = allowance(table)
    low, high = table - margin, table + margin
    top, bottom = good(high), good(low)
    held = top and not bottom
    widened = 0
    while not top or bottom:
        widened += 1
        if widened > WIDENINGS:
            raise ValueError(f"no boundary within {margin * 2 ** WIDENINGS * 1e3:.2f} ps of {table * 1e3:.2f} ps")
        reach = margin * 2 ** widened
        if not top:
            low, high = high, table + reach
            top = good(high)
        else:
            high, low = low, table - reach
            bottom = good(low)
    while high - low > RESOLUTION * margin:
        middle = (low + high) / 2
        if good(middle):
            high = middle
        else:
            low = middle
    return settled, high, low, held, trials


def halved(clock_q, table, settle, works_ns, fails_ns):
    """Trials at the halved step a tenth of the allowance beyond the search's last bracket, less its width.

    Returns (settled clock to Q, above, below, whether above works, whether below works, trials). When the trial
    above works and the one below fails, halving the step moved the boundary by less than TENTH of the allowance.
    """
    margin, width = allowance(table), works_ns - fails_ns
    if not 0 < width < TENTH * margin:
        raise ValueError(f"the search's last bracket is {width * 1e3:.3f} ps wide, not within a tenth of the "
                         f"allowance {margin * 1e3:.2f} ps")
    above, below = works_ns + TENTH * margin - width, fails_ns - TENTH * margin + width
    settled = clock_q(settle)
    if settled is None or settled <= 0:
        raise ValueError(f"the settled trial at {settle * 1e3:.2f} ps did not take Q")
    up, down = clock_q(above), clock_q(below)
    return settled, above, below, judge(up, settled), judge(down, settled), [(settle, settled), (above, up),
                                                                             (below, down)]


def trials_at(flop, corner, point, step, folder):
    """clock_q(offset) of one point at one step, each trial in a folder of its own."""
    count = iter(range(10 ** 6))
    where = (flop.name, corner.name, f"{point.kind} D {point.edge}, D {point.data_slew} ns, CLK {point.clock_slew} ns, "
                                     f"step {step * 1e3:g} ps")

    def clock_q(offset):
        text, times = trial_deck(flop, corner, point, offset, step)
        trial_folder = run.prepare(flop, Path(folder) / f"{next(count):02d}", text)
        return parse_trial(run.simulated(trial_folder, where), where, corner.vdd, times)

    return clock_q, where


def run_point(flop, corner, point, table, folder):
    """The search at STEP_NS and the check of it at HALVED_NS, as a record."""
    settle = settle_offset(point)
    clock_q, where = trials_at(flop, corner, point, STEP_NS, Path(folder) / "search")
    try:
        settled, high, low, held, trials = search(clock_q, table, settle)
    except ValueError as error:
        raise CharError(*where, str(error)) from None
    clock_q, where = trials_at(flop, corner, point, HALVED_NS, Path(folder) / "halved")
    try:
        fine, above, below, up, down, checks = halved(clock_q, table, settle, high, low)
    except ValueError as error:
        raise CharError(*where, str(error)) from None
    return {**vars(point), "table_ns": table, "allowance_ns": allowance(table),
            "search": {"step_ns": STEP_NS, "settled_clock_q_ns": settled, "works_ns": high, "fails_ns": low,
                       "held": held, "trials": [list(entry) for entry in trials]},
            "halved": {"step_ns": HALVED_NS, "settled_clock_q_ns": fine, "above_ns": above, "below_ns": below,
                       "above_works": up, "below_works": down, "trials": [list(entry) for entry in checks]}}


# LIBERTY
def liberty_tables(path, name=CELL):
    """({"setup": {edge: table}, "hold": {...}}, slews) of the flip-flop from a Liberty file."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"no Liberty {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:  # liberty-parser raises bare exceptions on a garbled file
        raise ValueError(f"{path}: unreadable Liberty ({type(error).__name__})") from None
    try:
        group = only(library, "cell", name)
    except ValueError:
        raise ValueError(f"{path}: {name} is not once in the Liberty") from None
    pins = {unquoted(pin.args[0]): pin for pin in group.get_groups("pin")}
    if "D" not in pins:
        raise ValueError(f"{path}: {name} has no pin D")
    constraints, axes = figures.setup_hold_tables(library, pins["D"], "CLK", f"{path}: {name} D")
    if any(axis != axes[0] for axis in axes):
        raise ValueError(f"{path}: {name}: the setup and hold tables lie on different slews")
    return constraints, axes[0]


def table_value(tables, point):
    constraints, slews = tables
    return figures.constraint(constraints[point.kind][point.edge], slews, point.data_slew, point.clock_slew)


def liberty_path(folder, corner):
    return Path(folder) / f"stave_{corner}.lib"


def check(netlists, liberty, out, jobs, chosen=None):
    """Records of every point, one point per job."""
    chosen = points() if chosen is None else chosen
    by_name = {corner.name: corner for corner in corners()}
    flop = flop_of(Path(netlists) / f"{CELL}.spice")
    liberties = {name: liberty_tables(liberty_path(liberty, name)) for name in sorted({p.corner for p in chosen})}

    def task(point):
        folder = Path(out) / point.corner / f"{point.kind}_{point.edge}_{point.data_slew}_{point.clock_slew}"
        return run_point(flop, by_name[point.corner], point, table_value(liberties[point.corner], point), folder)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(task, chosen))


# RECORD AND REPORT
def boundary(record):
    """The middle of the search's last bracket, in ns."""
    return (record["search"]["works_ns"] + record["search"]["fails_ns"]) / 2


def converged(record):
    """Whether halving the step left the boundary within a tenth of the allowance."""
    return record["halved"]["above_works"] and not record["halved"]["below_works"]


FIELDS = ("corner", "kind", "edge", "data_slew", "clock_slew", "table_ns", "allowance_ns", "search", "halved")
SEARCH_FIELDS = ("step_ns", "settled_clock_q_ns", "works_ns", "fails_ns", "held", "trials")
HALVED_FIELDS = ("step_ns", "settled_clock_q_ns", "above_ns", "below_ns", "above_works", "below_works", "trials")


def finite(values):
    return all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values)


def load(path):
    """The record written by main(); ValueError when it is missing or garbled."""
    path = Path(path)
    where = f"setup and hold record {path}"
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{where}: {error}") from None
    records = data.get("points") if isinstance(data, dict) else None
    if not isinstance(records, list) or not records or not isinstance(data.get("ngspice"), str):
        raise ValueError(f"{where}: no points or no ngspice version")
    for record in records:
        if not isinstance(record, dict) or sorted(record) != sorted(FIELDS):
            raise ValueError(f"{where}: a point lacks or garbles its fields")
        found, fine = record["search"], record["halved"]
        if not isinstance(found, dict) or sorted(found) != sorted(SEARCH_FIELDS) or found["step_ns"] != STEP_NS \
                or not isinstance(fine, dict) or sorted(fine) != sorted(HALVED_FIELDS) or fine["step_ns"] != HALVED_NS:
            raise ValueError(f"{where}: a search or its check at the halved step lacks or garbles its fields")
        if not finite([record["table_ns"], record["allowance_ns"], found["settled_clock_q_ns"], found["works_ns"],
                       found["fails_ns"], fine["settled_clock_q_ns"], fine["above_ns"], fine["below_ns"]]):
            raise ValueError(f"{where}: a figure is not a finite number")
        if not found["fails_ns"] < found["works_ns"] or not fine["below_ns"] < found["fails_ns"] \
                or not found["works_ns"] < fine["above_ns"]:
            raise ValueError(f"{where}: a bracket is empty or the halved step's trials lie inside it")
        if not all(isinstance(value, bool) for value in (found["held"], fine["above_works"], fine["below_works"])):
            raise ValueError(f"{where}: a verdict is not true or false")
    return data


def ps(value):
    return f"{value * 1e3:.1f}"


def report(data, liberty_name):
    """Markdown of the record."""
    coarse, fine = (f"{step * 1e3:g} ps" for step in (STEP_NS, HALVED_NS))
    lines = [
        "# Setup and hold of stave_dff_1 simulated again",
        "",
        "This file is generated by `python -m stave.char.setup_hold` (`make report`) from the netlist that `signoff "
        f"extract` wrote, with {data['ngspice']}, against {liberty_name}. Each point is searched by the criterion of "
        "Cells, section Setup and hold, in decks of its own with one trial per run, at a largest time step of "
        f"{coarse}. The search starts with trials at the Liberty value plus and minus its allowance, 5 % of the value "
        "or 2 ps, whichever is greater, widens until one trial works and one fails, and bisects to a sixteenth of "
        "the allowance; the simulated figure is the middle of the last bracket. A point is held when the trial above "
        "the Liberty value by the allowance works and the one below it fails. At a largest step of "
        f"{fine} a settled trial and two trials a tenth of the allowance, less the bracket's width, outside the last "
        "bracket must still work above it and fail below it, which holds the boundary at the halved step within a "
        "tenth of the allowance of the one found.",
        "",
        f"| Corner | Constraint | D slew / CLK slew (ns) | Liberty (ps) | Allowance (ps) | Simulated at {coarse} (ps) | "
        f"Settled clock to Q at {coarse} / {fine} (ps) | Boundary at {fine} | Liberty against the simulation |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for record in data["points"]:
        difference = boundary(record) - record["table_ns"]
        side = "optimistic" if difference > 0 else "pessimistic"
        verdict = "held" if record["search"]["held"] else f"missed, {side} by {abs(difference) * 1e3:.1f} ps"
        moved = "within a tenth" if converged(record) else "moved"
        lines.append(f"| {record['corner']} | {record['kind']}, D {record['edge']} | {record['data_slew']} / "
                     f"{record['clock_slew']} | {ps(record['table_ns'])} | {ps(record['allowance_ns'])} | "
                     f"{ps(boundary(record))} | {record['search']['settled_clock_q_ns'] * 1e3:.2f} / "
                     f"{record['halved']['settled_clock_q_ns'] * 1e3:.2f} | {moved} | {verdict} |")
    held = sum(record["search"]["held"] for record in data["points"])
    lines += ["", f"{held} of {len(data['points'])} points held."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="python -m stave.char.setup_hold")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--liberty", default="build/lib", help="folder of stave_CORNER.lib")
    parser.add_argument("--out", default="build/setup_hold")
    parser.add_argument("--report", default="reports/setup_hold.md")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    out = Path(args.out)
    record_path = out / "setup_hold.json"
    record_path.unlink(missing_ok=True)
    begin = time.monotonic()
    try:
        version = ngspice_version()
        records = check(args.netlists, args.liberty, out, args.jobs)
    except (ValueError, CharError, RuntimeError, OSError) as error:
        print(f"setup and hold: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    record_path.write_text(json.dumps({"ngspice": version, "points": records}, indent=1) + "\n")
    data = load(record_path)
    Path(args.report).write_text(report(data, f"{args.liberty}/stave_CORNER.lib"))
    for record in data["points"]:
        print(f"{Point(*[record[name] for name in FIELDS[:5]]).label}: Liberty {ps(record['table_ns'])} ps, "
              f"simulated {ps(boundary(record))} ps, {'held' if record['search']['held'] else 'missed'}, "
              f"{'within a tenth' if converged(record) else 'moved'} at {HALVED_NS * 1e3:g} ps")
    print(f"{len(records)} points in {time.monotonic() - begin:.0f} s on {args.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
