import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import deck, run
from .cells import (PAIRS, ROOT, Cell, corners, kit_cell, kit_liberty, library_cells, make_cell, make_flop,
                    verilog_flop, verilog_function)
from .run import CharError

# Edges and drivers
SLEW_NS = 0.04
RAMP_NS = deck.ramp(SLEW_NS)
RESISTOR_OHM = 10e3
INVERTER = "stave_inv_1"
RESISTOR = "resistor"
DRIVERS = (INVERTER, RESISTOR)
STEP_NS = 0.002

# Largest excursion with stave_inv_1 driving D, as a fraction of VDD (STAVE architecture)
TARGET = 0.1

# Quiet time after every change, which is also the window of a measured clock edge. At the characteriser's
# 0.5 ns, stave_dff_1 at the slow corner behind 10 kOhm still lay 15 mV from VDD at the end of the CLK fall after
# D rose, and 4 mV short of VDD at the next CLK rise; at 1 ns every window starts and ends within 0.1 mV.
QUIET_NS = 1.0

# D must lie this close to its driven level, as a fraction of VDD, where a window starts and where it ends;
# the end shows that the window held the whole disturbance.
SETTLED = 0.001

# Changes after the pulse that stores 0, in order: (pin, new level, event measured on it or None).
SEQUENCE = (
    ("clock", 1, "rise_d0"),
    ("clock", 0, "fall_d0"),
    ("data", 1, None),
    ("clock", 1, "rise_d1"),
    ("clock", 0, "fall_d1"),
    ("clock", 1, None),
    ("data", 0, None),
    ("clock", 0, "fall_after_d_fell"),
    ("clock", 1, None),
    ("data", 1, None),
    ("clock", 0, "fall_after_d_rose"),
)
EVENTS = {
    "rise_d0": "CLK rise, D held at 0",
    "rise_d1": "CLK rise, D held at 1",
    "fall_d0": "CLK fall, D held at 0",
    "fall_d1": "CLK fall, D held at 1",
    "fall_after_d_rose": "CLK fall after D rose in the high phase",
    "fall_after_d_fell": "CLK fall after D fell in the high phase",
}
# Figures of one window as the deck echoes them
WINDOW_FIELDS = ("start", "top", "bottom", "end", "stored")


class KickbackError(ValueError):
    """A kickback measurement or its record that cannot be used."""


@dataclass
class Window:
    event: str
    start_ns: float
    end_ns: float
    data: int  # the level D is driven to
    stored: int  # Q expected at the end


@dataclass
class Driver:
    name: str
    cell: Cell | None = None  # None for the resistor from an ideal source


def schedule():
    """Times in ns of every change after the storing pulse, and the windows of the measured ones.

    Returns ([(time, pin, level)], [Window], stop).
    """
    begin = float(deck.INIT_RISE_NS + 2 * deck.FAST_NS + deck.INIT_HIGH_NS)
    moment = begin + QUIET_NS
    levels = {"clock": 0, "data": 0}
    stored = 0
    changes, windows = [], []
    for pin, level, event in SEQUENCE:
        levels[pin] = level
        if pin == "clock" and level:
            stored = levels["data"]
        changes.append((moment, pin, level))
        end = moment + RAMP_NS + QUIET_NS
        if event:
            windows.append(Window(event, moment, end, levels["data"], stored))
        moment = end
    return changes, windows, moment


def wave(vdd, first, edges, fast=()):
    """PWL text from level first with a ramp at each (time, level) change; fast edges as (start, end, level)."""
    points, level = [(0.0, first)], first
    for start, end, new in sorted([(time, time + RAMP_NS, new) for time, new in edges] + list(fast)):
        points += [(start, level), (end, new)]
        level = new
    return "pwl(" + " ".join(f"{time:.6f}n {vdd * value:.6g}" for time, value in points) + ")"


def kickback_deck(cell, driver, corner):
    """One transient of every event for one flip-flop, driver and corner; the deck and its windows."""
    flop = cell.flop
    clock, data, output = flop.clock.lower(), flop.data.lower(), cell.output.lower()
    vdd = corner.vdd
    changes, windows, stop = schedule()
    lines = deck.flop_header(cell, corner, f"{cell.name} D kickback, {driver.name} driving D, at {corner.name}")

    # Storing pulse with fast edges, then the clock and data changes
    rise = deck.INIT_RISE_NS
    high = rise + deck.FAST_NS + deck.INIT_HIGH_NS
    pulse = [(rise, rise + deck.FAST_NS, 1), (high, high + deck.FAST_NS, 0)]
    clock_edges = [(time, level) for time, pin, level in changes if pin == "clock"]
    data_edges = [(time, level) for time, pin, level in changes if pin == "data"]
    lines.append(f"v{clock} {clock} 0 {wave(vdd, 0, clock_edges, pulse)}")
    if driver.cell is None:
        lines += [f"vdrive drive 0 {wave(vdd, 0, data_edges)}", f"rdrive drive {data} {RESISTOR_OHM:g}"]
    else:
        inverter = driver.cell
        nodes = {inverter.inputs[0]: "drive", inverter.output: data, "VDD": "vdd", "VSS": "vss"}
        lines += [
            f'.include "{inverter.netlist.name}"',
            f"vdrive drive 0 {wave(vdd, 1, [(time, 1 - level) for time, level in data_edges])}",
            f"xdrive {' '.join(nodes[port] for port in inverter.ports)} {inverter.name}",
        ]
    lines += [
        f"cload {output} 0 {deck.QUIET_LOAD_PF}p",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"tran {STEP_NS}n {stop + 10 * STEP_NS:.6f}n 0 {STEP_NS}n",
    ]
    for index, window in enumerate(windows):
        start, end = f"{window.start_ns:.6f}n", f"{window.end_ns:.6f}n"
        lines += [
            f"meas tran start{index} find v({data}) at={start}",
            f"meas tran top{index} max v({data}) from={start} to={end}",
            f"meas tran bottom{index} min v({data}) from={start} to={end}",
            f"meas tran end{index} find v({data}) at={end}",
            f"meas tran stored{index} find v({output}) at={end}",
            f'echo "stave {index} ' + " ".join(f"$&{name}{index}" for name in WINDOW_FIELDS) + '"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", windows


def excursion(level, top, bottom):
    """The greater distance of the top and bottom of V(D) from its driven level, signed: above is positive."""
    above, below = top - level, level - bottom
    return above if above >= below else -below


def parse(log, where, vdd, windows):
    """{event: figures in V} from the log of one deck; CharError for a missing, short or unparsed result."""
    rows = run.result_lines(log, len(windows), where)
    found = {}
    for index, window in enumerate(windows):
        start, top, bottom, end, stored = run.numbers(rows[index], len(WINDOW_FIELDS), where)
        level = vdd * window.data
        label = EVENTS[window.event]
        if top < bottom:
            raise CharError(*where, f"{label}: top of D {top:.6g} V below its bottom {bottom:.6g} V")
        for name, value in (("start", start), ("end", end)):
            if abs(value - level) > SETTLED * vdd:
                raise CharError(*where, f"{label}: D at {value:.4g} V at the window's {name}, "
                                        f"not settled at {level:.4g} V")
        if abs(stored - vdd * window.stored) > deck.CAPTURED * vdd:
            raise CharError(*where, f"{label}: Q at {stored:.4g} V, not {window.stored}")
        deviation = round(excursion(level, top, bottom), 9)
        found[window.event] = {"excursion_v": abs(deviation), "deviation_v": deviation, "driven_v": level,
                               "start_v": start, "end_v": end}
    return found


def worst(events):
    """(event, excursion in V) of the greatest excursion."""
    if not events:
        raise KickbackError("no events to pick the worst from")
    name = max(events, key=lambda event: events[event]["excursion_v"])
    return name, events[name]["excursion_v"]


# RUNS
def prepare(cell, driver, folder, text):
    folder = run.prepare(cell, folder, text)
    if driver.cell is not None:
        shutil.copy(driver.cell.netlist, folder / driver.cell.netlist.name)
    return folder


def measure(cell, driver, corner, folder):
    """Every event of one flip-flop, driver and corner; the record that kickback.json keeps."""
    where = (cell.name, corner.name, f"kickback, {driver.name} driving D")
    text, windows = kickback_deck(cell, driver, corner)
    folder = prepare(cell, driver, folder, text)
    events = parse(run.simulated(folder, where), where, corner.vdd, windows)
    event, value = worst(events)
    return {"flop": cell.name, "corner": corner.name, "vdd": corner.vdd, "driver": driver.name, "events": events,
            "worst": {"event": event, "excursion_v": value}}


def job(task):
    """(record, None) or (None, error text) of one deck."""
    cell, driver, corner, folder = task
    try:
        return measure(cell, driver, corner, folder), None
    except (CharError, OSError) as error:
        return None, str(error)


# CELLS
def flop_model(name):
    """The Verilog model of a library cell when it stores at a clock edge, else None."""
    models = sorted(ROOT.glob(f"cells/*/{name}.v"))
    if len(models) != 1:
        raise KickbackError(f"{name}: expected one Verilog model in cells/, found {len(models)}")
    return models[0] if re.search(r"^\s*always\b", models[0].read_text(), re.MULTILINE) else None


def default_flops():
    """The library's flip-flops and their kit counterparts."""
    ours = [name for name in library_cells() if flop_model(name)]
    return ours + [PAIRS[name] for name in ours if name in PAIRS]


def extracted(netlists, name):
    netlist = Path(netlists) / f"{name}.spice"
    if not netlist.exists():
        raise KickbackError(f"{name}: no extracted netlist {netlist}")
    return netlist


def flop_cell(name, netlists, library=None):
    """A flip-flop with one clock, one data input and one output; the area is not read."""
    netlist = extracted(netlists, name)
    if name.startswith("sg13g2_"):
        if library is None:
            raise KickbackError(f"{name}: a kit cell needs the kit's Liberty")
        cell = kit_cell(name, netlist, library)
        if cell.flop is None:
            raise KickbackError(f"{name}: not a flip-flop in the kit's Liberty")
        return cell
    model = flop_model(name)
    if model is None:
        raise KickbackError(f"{name}: its model stores nothing at a clock edge")
    output, flop = verilog_flop(model, name)
    return make_flop(name, netlist, output, flop, None, kit=False)


def inverter_cell(netlists, name=INVERTER):
    netlist = extracted(netlists, name)
    models = sorted(ROOT.glob(f"cells/*/{name}.v"))
    if len(models) != 1:
        raise KickbackError(f"{name}: expected one Verilog model in cells/, found {len(models)}")
    output, inputs, function = verilog_function(models[0], name)
    cell = make_cell(name, netlist, output, inputs, function, None, kit=False)
    arcs = cell.arcs()
    if len(arcs) != 1 or arcs[0][2] != "negative_unate":
        raise KickbackError(f"{name}: not an inverter, its arcs are {arcs}")
    return cell


def drivers(netlists):
    return [Driver(INVERTER, inverter_cell(netlists)), Driver(RESISTOR)]


def measure_all(flops, chosen, netlists, out, jobs):
    """Records of every flip-flop, corner and driver; KickbackError with every failed deck named."""
    out = Path(out)
    every = drivers(netlists)
    tasks = [(cell, driver, corner, out / corner.name / cell.name / driver.name)
             for corner in chosen for cell in flops for driver in every]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(job, tasks))
    errors = [error for _, error in outcomes if error]
    if errors:
        raise KickbackError("kickback failed:\n" + "\n".join(errors))
    return [record for record, _ in outcomes]


def summary(records, flops, chosen, version):
    return {
        "ngspice": version,
        "slew_ns": SLEW_NS,
        "ramp_ns": RAMP_NS,
        "quiet_ns": QUIET_NS,
        "step_ns": STEP_NS,
        "resistor_ohm": RESISTOR_OHM,
        "load_pf": deck.QUIET_LOAD_PF,
        "settled": SETTLED,
        "target": TARGET,
        "corners": [{"name": corner.name, "vdd": corner.vdd} for corner in chosen],
        "flops": [cell.name for cell in flops],
        "drivers": list(DRIVERS),
        "events": list(EVENTS),
        "runs": records,
    }


# READING
def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KickbackError(f"{where}: {value!r} is not a finite number")
    return float(value)


def check(data):
    """KickbackError unless a record holds every event of every flip-flop, corner and driver it names."""
    for name in ("slew_ns", "ramp_ns", "quiet_ns", "load_pf", "settled", "target"):
        finite(data[name], name)
    vdds = {corner["name"]: finite(corner["vdd"], corner["name"]) for corner in data["corners"]}
    if list(data["events"]) != list(EVENTS) or list(data["drivers"]) != list(DRIVERS) or not data["flops"]:
        raise KickbackError(f"events {data['events']}, drivers {data['drivers']} and flip-flops {data['flops']}")
    wanted = {(flop, corner, driver) for flop in data["flops"] for corner in vdds for driver in DRIVERS}
    found = set()
    for record in data["runs"]:
        key = (record["flop"], record["corner"], record["driver"])
        run_name = " ".join(key)
        if key not in wanted or key in found:
            raise KickbackError(f"run {run_name} unexpected or repeated")
        if finite(record["vdd"], run_name) != vdds[record["corner"]]:
            raise KickbackError(f"run {run_name} at {record['vdd']} V")
        if sorted(record["events"]) != sorted(EVENTS):
            raise KickbackError(f"run {run_name} holds events {sorted(record['events'])}")
        events = {name: {field: finite(record["events"][name][field], f"run {run_name} {name}")
                         for field in ("excursion_v", "deviation_v")} for name in record["events"]}
        for name, figures in events.items():
            if figures["excursion_v"] != abs(figures["deviation_v"]):
                raise KickbackError(f"run {run_name} {name}: excursion is not the size of the deviation")
        if (record["worst"]["event"], finite(record["worst"]["excursion_v"], run_name)) != worst(events):
            raise KickbackError(f"run {run_name}: worst {record['worst']} is not the greatest excursion")
        found.add(key)
    if found != wanted:
        raise KickbackError(f"no run for {' '.join(sorted(wanted - found)[0])}")


def load(path):
    """kickback.json, checked."""
    path = Path(path)
    if not path.exists():
        raise KickbackError(f"D kickback: no {path}")
    try:
        data = json.loads(path.read_text())
        check(data)
    except json.JSONDecodeError as error:
        raise KickbackError(f"D kickback: {path} is not JSON ({error})") from None
    except (KeyError, TypeError, AttributeError) as error:
        raise KickbackError(f"D kickback: {path} lacks or garbles {error}") from None
    except KickbackError as error:
        raise KickbackError(f"D kickback: {path}: {error}") from None
    return data


# COMMAND LINE
def ngspice_version():
    printed = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    found = [word for word in printed.split() if word.startswith("ngspice-")]
    if not found:
        raise KickbackError(f"ngspice --version printed no version: {printed.strip()}")
    return found[0]


def main():
    parser = argparse.ArgumentParser(prog="python -m stave.char.kickback")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--out", default="build/kickback")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("cells", nargs="*", help="default: the library's flip-flops and their kit counterparts")
    args = parser.parse_args()

    out = Path(args.out)
    summary_path = out / "kickback.json"
    summary_path.unlink(missing_ok=True)
    begin = time.monotonic()
    try:
        names = args.cells or default_flops()
        chosen = corners()
        library = parse_liberty(kit_liberty(chosen[0].name).read_text()) if any(
            name.startswith("sg13g2_") for name in names) else None
        flops = [flop_cell(name, args.netlists, library) for name in names]
        version = ngspice_version()
        records = measure_all(flops, chosen, args.netlists, out, args.jobs)
    except (ValueError, RuntimeError, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    for record in records:
        events = " ".join(f"{name} {record['events'][name]['deviation_v'] * 1e3:+.1f}" for name in EVENTS)
        print(f"{record['flop']} {record['corner']} {record['driver']}: {events} mV")
    out.mkdir(parents=True, exist_ok=True)
    summary_path.write_text(json.dumps(summary(records, flops, chosen, version), indent=1) + "\n")
    print(f"{len(records)} kickback runs in {time.monotonic() - begin:.0f} s on {args.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
