"""Runs the characterisation decks and keeps their results under build/char/."""
import json
import math
import os
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import deck
from .deck import CONSTRAINT_SLEWS_NS, FIELDS, LOADS_PF, SETTLED, SLEWS_NS
from .tables import FLOP_RUNS


class CharError(Exception):
    """A characterisation run that gave no usable figure."""

    def __init__(self, cell, corner, arc, message):
        super().__init__(f"{cell} {corner} {arc}: {message}")
        self.cell, self.corner, self.arc = cell, corner, arc


def run_name(pin, side):
    return "_".join([pin] + [f"{name}-{value}" for name, value in side.items()])


def numbers(words, count, where):
    if len(words) != count:
        raise CharError(*where, f"expected {count} figures, read {len(words)}: {' '.join(words)}")
    values = []
    for word in words:
        try:
            value = float(word)
        except ValueError:
            raise CharError(*where, f"'{word}' is not a number") from None
        if not math.isfinite(value):
            raise CharError(*where, f"'{word}' is not a finite number")
        values.append(value)
    return values


def result_lines(log, count, where):
    """The 'stave' lines of an ngspice log, as {index: [words]}; every index from 0 to count - 1 exactly once."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "stave":
            continue
        if len(words) < 2 or not words[1].lstrip("-").isdigit():
            raise CharError(*where, f"unreadable result line: {line.strip()}")
        index = int(words[1])
        if index in found or not 0 <= index < count:
            raise CharError(*where, f"result line {index} repeated or out of range")
        found[index] = words[2:]
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise CharError(*where, f"no result for point {missing[0]} ({len(missing)} of {count} missing)")
    return found


def parse_arc(log, where, vdd, out_edges, slews=SLEWS_NS, loads=LOADS_PF):
    """Tables of one arc run, keyed by the input's edge, every figure in ns, pC or V."""
    rows = result_lines(log, len(slews) * len(loads), where)
    edges = {edge: {"output": out_edges[edge], **{name: [] for name in deck.EDGE_FIELDS}} for edge in ("rise", "fall")}
    windows = []
    for index in range(len(rows)):
        values = dict(zip(FIELDS, numbers(rows[index], len(FIELDS), where)))
        slew, load = slews[index // len(loads)], loads[index % len(loads)]
        for edge in ("rise", "fall"):
            final = vdd if out_edges[edge] == "rise" else 0.0
            settled = values[f"{edge}_settled"]
            if abs(settled - final) > SETTLED * vdd:
                raise CharError(*where, f"input {edge} at {slew} ns, {load} pF: output at {settled:.4g} V, not settled")
            if values[f"{edge}_transition"] <= 0:
                raise CharError(*where, f"input {edge} at {slew} ns, {load} pF: transition not positive")
        for edge in ("rise", "fall"):
            record = edges[edge]
            record["delay"].append(values[f"{edge}_delay"] * 1e9)
            record["transition"].append(values[f"{edge}_transition"] * 1e9)
            record["supply_charge"].append(values[f"{edge}_supply_charge"] * 1e12)
            record["ground_charge"].append(values[f"{edge}_ground_charge"] * 1e12)
            record["input_charge"].append(values[f"{edge}_input_charge"] * 1e12)
            record["settled"].append(values[f"{edge}_settled"])
        ramp, settle, _ = deck.point(slew, load)
        windows.append(ramp + settle)
    for record in edges.values():
        for name in deck.EDGE_FIELDS:
            record[name] = table(record[name], len(loads))
    return {"edges": edges, "window_ns": table(windows, len(loads))}


def table(values, width):
    return [values[start:start + width] for start in range(0, len(values), width)]


def parse_leakage(log, where, every):
    """Per input state, the current of VDD's source and of each input's source, in A (positive into the source)."""
    rows = result_lines(log, len(every), where)
    found = []
    for index, state in enumerate(every):
        supply, *inputs = numbers(rows[index], 1 + len(state), where)
        found.append({"inputs": state, "supply_current_a": supply, "input_currents_a": dict(zip(state, inputs))})
    return found


# FLIP-FLOPS
CLOCK_FIELDS = ("delay", "transition", "supply_charge", "ground_charge", "input_charge", "settled")


def parse_clock_arc(log, where, vdd, slews=SLEWS_NS, loads=LOADS_PF):
    """Tables of the clock-to-Q run, keyed by Q's edge, every figure in ns, pC or V."""
    rows = result_lines(log, len(slews) * len(loads), where)
    count = 2 * len(CLOCK_FIELDS) + 1
    edges = {edge: {"output": edge, **{name: [] for name in CLOCK_FIELDS}} for edge in ("rise", "fall")}
    windows = []
    for index in range(len(rows)):
        values = numbers(rows[index], count, where)
        slew, load = slews[index // len(loads)], loads[index % len(loads)]
        figures = {"rise": dict(zip(CLOCK_FIELDS, values[:6])), "fall": dict(zip(CLOCK_FIELDS, values[6:12]))}
        if abs(values[12] - vdd) > SETTLED * vdd:
            raise CharError(*where, f"clock at {slew} ns, {load} pF: Q at {values[12]:.4g} V before the second "
                                    "clock rise, so the first did not store 1")
        for edge, final in (("rise", vdd), ("fall", 0.0)):
            settled = figures[edge]["settled"]
            if abs(settled - final) > SETTLED * vdd:
                raise CharError(*where, f"clock at {slew} ns, {load} pF: Q {edge} ends at {settled:.4g} V, not settled")
            if figures[edge]["transition"] <= 0 or figures[edge]["delay"] <= 0:
                raise CharError(*where, f"clock at {slew} ns, {load} pF: Q {edge} delay or transition not positive")
            record = edges[edge]
            record["delay"].append(figures[edge]["delay"] * 1e9)
            record["transition"].append(figures[edge]["transition"] * 1e9)
            record["supply_charge"].append(figures[edge]["supply_charge"] * 1e12)
            record["ground_charge"].append(figures[edge]["ground_charge"] * 1e12)
            record["input_charge"].append(figures[edge]["input_charge"] * 1e12)
            record["settled"].append(settled)
        ramp, settle, _ = deck.point(slew, load)
        windows.append(ramp + settle)
    for record in edges.values():
        for name in CLOCK_FIELDS:
            record[name] = table(record[name], len(loads))
    return {"edges": edges, "window_ns": table(windows, len(loads))}


def parse_quiet(log, where, vdd, slews=SLEWS_NS):
    """Charges of the clock and data edges that leave Q as it is, per event and slew, in pC."""
    rows = result_lines(log, len(slews), where)
    count = len(deck.QUIET_EVENTS) * len(deck.QUIET_FIELDS)
    events = [{"pin": pin, "edge": edge, "stored": stored, **{name: [] for name in deck.QUIET_FIELDS}}
              for pin, edge, stored in deck.QUIET_EVENTS]
    for index in range(len(slews)):
        values = numbers(rows[index], count, where)
        for number, event in enumerate(events):
            supply, ground, charge, settled = values[4 * number:4 * number + 4]
            if abs(settled - vdd * event["stored"]) > SETTLED * vdd:
                raise CharError(*where, f"{event['pin']} {event['edge']} at {slews[index]} ns: Q at {settled:.4g} V, "
                                        f"not held at {event['stored']}")
            event["supply_charge"].append(supply * 1e12)
            event["ground_charge"].append(ground * 1e12)
            event["input_charge"].append(charge * 1e12)
            event["settled"].append(settled)
    windows = [sum(deck.point(slew, deck.QUIET_LOAD_PF)[:2]) for slew in slews]
    return {"events": events, "window_ns": windows}


# echo prints six digits, and the deck's brackets are written with seven
ECHOED = 1e-5


def close(echoed, expected):
    return abs(echoed - expected) <= ECHOED * max(abs(expected), 1.0)


def replay(trials, low, high, before, expect, vdd, where, label, settle=None, edge=None):
    """The bisection of one point drawn again from its trials [(offset, Q before, Q at the check, Q's crossing of
    half VDD or -1, the clock edge's half swing)] in s and V.

    A trial captures when Q at the check lies within deck.CAPTURED x VDD of the expected level. With settle (the
    offset of the settled trial, in ns, which comes first) and edge (the clock edge in ns of a trial at a given
    offset in ns), a trial works when it captures with a clock to Q at most deck.PUSH_OUT longer than the settled
    trial's. Returns the offsets in ns at which the last trials worked and failed, and the settled clock to Q in ns
    (None without settle); CharError when Q started elsewhere, when the deck stepped another way or put its clock
    edge elsewhere, or when the bracket held no boundary.
    """
    limit = deck.CAPTURED * vdd

    def delay(offset, crossing, tc):
        """Clock to Q in s, from the figures as the deck judged them."""
        if not close(tc * 1e9, edge(offset * 1e9)):
            raise CharError(*where, f"{label}: clock edge at {tc * 1e9:.6g} ns in the trial at {offset * 1e9:.6g} ns, "
                                    f"not {edge(offset * 1e9):.6g} ns")
        return crossing - tc

    settled = None
    if settle is not None:
        (offset, start, end, crossing, tc), trials = trials[0], trials[1:]
        if not close(offset * 1e9, settle):
            raise CharError(*where, f"{label}: settled trial at {offset * 1e9:.6g} ns, not {settle:.6g} ns")
        if abs(start - before * vdd) > limit:
            raise CharError(*where, f"{label}: Q at {start:.4g} V before the settled trial, not {before}")
        if abs(end - expect * vdd) > limit or crossing <= 0:
            raise CharError(*where, f"{label}: Q did not take {expect} in the settled trial at {settle:.6g} ns")
        settled = delay(offset, crossing, tc)
    captured = disturbed = 0
    for offset, start, end, crossing, tc in trials:
        middle = (low + high) / 2
        if not close(offset * 1e9, middle):
            raise CharError(*where, f"{label}: trial at {offset * 1e9:.6g} ns, the bisection stood at {middle:.6g} ns")
        if abs(start - before * vdd) > limit:
            raise CharError(*where, f"{label}: Q at {start:.4g} V before the trial, not {before}")
        works = abs(end - expect * vdd) <= limit
        if settled is not None:
            limit_s = (1 + deck.PUSH_OUT) * settled + deck.TIE_S
            works = works and crossing > 0 and delay(offset, crossing, tc) <= limit_s
        if works:
            high, captured = middle, captured + 1
        else:
            low, disturbed = middle, disturbed + 1
    if not captured:
        raise CharError(*where, f"{label}: Q never took {expect} in time up to {high:.6g} ns")
    if not disturbed:
        raise CharError(*where, f"{label}: Q took {expect} in time down to {low:.6g} ns, the boundary lies below "
                        "the bracket")
    return high, low, None if settled is None else settled * 1e9


def parse_bisection(log, where, vdd, points, kind):
    """Per point, the offset in ns at which the flip-flop still works, the one at which it failed, and for a setup
    or hold the settled clock to Q in ns."""
    counts = [deck.trials_per_point(kind, entry["steps"]) for entry in points]
    rows = result_lines(log, sum(counts), where)
    found = []
    for entry, count in zip(points, counts):
        trials = [numbers(rows[entry["first"] + number], 5, where) for number in range(count)]
        label = ", ".join(f"{key} {entry[key]}" for key in ("data_slew", "clock_slew", "data") if key in entry)
        edge = None
        if entry["settle"] is not None:
            def edge(offset, entry=entry):
                return deck.trial_times(kind, entry["clock_ramp"], entry["data_ramp"], offset)[0]
        works, fails, settled = replay(trials, entry["low"], entry["high"], entry["before"], entry["expect"], vdd,
                                       where, label, entry["settle"], edge)
        found.append({**entry, "value_ns": works, "failed_ns": fails, "settled_clock_q_ns": settled})
    return found


def parse_flop_leakage(log, where, vdd, every, sources, output):
    """Per state of clock, data and Q, the current of VDD's source and of each pin's source, in A."""
    rows = result_lines(log, len(every), where)
    found = []
    for index, state in enumerate(every):
        supply, *currents, stored = numbers(rows[index], 2 + len(sources), where)
        if abs(stored - vdd * state[output]) > deck.CAPTURED * vdd:
            raise CharError(*where, f"state {state}: Q at {stored:.4g} V")
        found.append({"inputs": state, "supply_current_a": supply, "input_currents_a": dict(zip(sources, currents))})
    return found


def spiceinit():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


def simulate(folder):
    """ngspice on folder/deck.sp with one thread; the log text."""
    env = {
        "PATH": os.environ.get("PATH", "/usr/bin:/bin"),
        "PDK_ROOT": os.environ["PDK_ROOT"],
        "PDK": "ihp-sg13g2",
        "HOME": str(folder),
        "OMP_NUM_THREADS": "1",
    }
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    return done.returncode, log


def prepare(cell, folder, text):
    """An empty run folder holding the deck, the netlist and the kit's .spiceinit."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    shutil.copy(cell.netlist, folder / cell.netlist.name)
    (folder / "deck.sp").write_text(text)
    return folder


def simulated(folder, where):
    """The log of a run that ngspice finished; CharError otherwise."""
    status, log = simulate(folder)
    if status != 0:
        raise CharError(*where, f"ngspice exited with {status}, see {Path(folder) / 'ngspice.log'}")
    return log


# The kit's cells are run only at the grid points that the comparison report and the second simulations read:
# around 40 ps and 10 fF, and out to where the FO4 chains settle (at most 232 ps and 25 fF, the mapped majority at
# the slow corner). Reading past these axes raises, so a report that needs more points fails instead of guessing.
KIT_SLEWS_NS = SLEWS_NS[:4]
KIT_LOADS_PF = LOADS_PF[:3]
KIT_FLOP_SLEWS_NS = SLEWS_NS[:2]
KIT_FLOP_LOADS_PF = LOADS_PF[:2]
KIT_FLOP_CONSTRAINT_SLEWS_NS = CONSTRAINT_SLEWS_NS[:2]


def axes(cell):
    """Slews, loads and constraint slews that a cell is characterised on."""
    if cell.kit and cell.flop is not None:
        return KIT_FLOP_SLEWS_NS, KIT_FLOP_LOADS_PF, KIT_FLOP_CONSTRAINT_SLEWS_NS
    if cell.kit:
        return KIT_SLEWS_NS, KIT_LOADS_PF, CONSTRAINT_SLEWS_NS
    return SLEWS_NS, LOADS_PF, CONSTRAINT_SLEWS_NS


def flop_job(kind, cell, corner, folder):
    """Deck of one flip-flop run and the parser of its log."""
    where = (cell.name, corner.name, kind)
    slews, loads, constraint_slews = axes(cell)
    if kind == cell.flop.clock:
        return (deck.clock_arc(cell, corner, slews, loads), where,
                lambda log: parse_clock_arc(log, where, corner.vdd, slews, loads))
    if kind == "quiet":
        return deck.quiet(cell, corner, slews), where, lambda log: parse_quiet(log, where, corner.vdd, slews)
    if kind == "leakage":
        text, every, sources = deck.flop_leakage(cell, corner)
        return text, where, lambda log: {
            "states": parse_flop_leakage(log, where, corner.vdd, every, sources, cell.output),
            "held": cell.flop.held}
    constraint, edge = kind.split("_")
    text, points = deck.constraint(cell, corner, constraint, edge, constraint_slews)
    return text, where, lambda log: {"kind": constraint, "edge": edge,
                                     "points": parse_bisection(log, where, corner.vdd, points, constraint)}


def job(task):
    """One run: write its folder, simulate, parse, and keep result.json. Returns (folder, error text or None)."""
    kind, cell, corner, folder, extra = task
    if kind == "flop":
        text, where, parse = flop_job(extra, cell, corner, folder)
        folder = prepare(cell, folder, text)
        try:
            result = parse(simulated(folder, where))
        except CharError as error:
            return str(folder), str(error)
        (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
        return str(folder), None
    slews, loads, _ = axes(cell)
    if kind == "arc":
        pin, side, sense = extra
        text, out_edges = deck.arc(cell, corner, pin, side, sense, slews, loads)
        where = (cell.name, corner.name, run_name(pin, side))
    else:
        text, every = deck.leakage(cell, corner)
        where = (cell.name, corner.name, "leakage")
    folder = prepare(cell, folder, text)

    try:
        log = simulated(folder, where)
        if kind == "arc":
            result = {"pin": pin, "side": side, "sense": sense,
                      **parse_arc(log, where, corner.vdd, out_edges, slews, loads)}
        else:
            result = {"states": parse_leakage(log, where, every)}
    except CharError as error:
        return str(folder), str(error)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return str(folder), None


def cell_record(cell, corner, runs):
    slews, loads, constraint_slews = axes(cell)
    sequential = {}
    if cell.flop is not None:
        sequential = {"sequential": {"clock": cell.flop.clock, "data": cell.flop.data, "held": cell.flop.held},
                      "constraint_slews_ns": constraint_slews}
    return {
        "cell": cell.name,
        "kit": cell.kit,
        "corner": vars(corner),
        "area_um2": cell.area_um2,
        "ports": cell.ports,
        "inputs": cell.inputs,
        "output": cell.output,
        "function": cell.function.liberty(),
        "slews_ns": slews,
        "loads_pf": loads,
        "runs": runs,
        **sequential,
    }


def characterise(cells, corners, out, jobs):
    """Every arc and the leakage of every cell at every corner. Raises with every failed run named."""
    out = Path(out)
    tasks, records = [], []
    for corner in corners:
        for cell in cells:
            folder = out / corner.name / cell.name
            runs = []
            if cell.flop is not None:
                for name in (cell.flop.clock, *FLOP_RUNS):
                    runs.append(name)
                    tasks.append(("flop", cell, corner, str(folder / name), name))
                records.append((folder, cell_record(cell, corner, runs)))
                continue
            for pin, side, sense in cell.arcs():
                name = run_name(pin, side)
                runs.append(name)
                tasks.append(("arc", cell, corner, str(folder / name), (pin, side, sense)))
            tasks.append(("leakage", cell, corner, str(folder / "leakage"), None))
            records.append((folder, cell_record(cell, corner, runs)))

    # Flip-flop runs are the longest, so they start first and the short ones fill in behind them.
    tasks.sort(key=lambda task: task[0] != "flop")
    for folder, record in records:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cell.json").unlink(missing_ok=True)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(job, tasks))
    errors = [error for _, error in outcomes if error]
    if errors:
        raise RuntimeError("characterisation failed:\n" + "\n".join(errors))
    for folder, record in records:
        (folder / "cell.json").write_text(json.dumps(record, indent=1) + "\n")
    return len(tasks)
