"""Runs the characterisation decks and keeps their results under build/char/."""
import json
import math
import os
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import deck
from .deck import FIELDS, LOADS_PF, SETTLED, SLEWS_NS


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


def job(task):
    """One run: write its folder, simulate, parse, and keep result.json. Returns (folder, error text or None)."""
    kind, cell, corner, folder, extra = task
    if kind == "arc":
        pin, side, sense = extra
        text, out_edges = deck.arc(cell, corner, pin, side, sense)
        where = (cell.name, corner.name, run_name(pin, side))
    else:
        text, every = deck.leakage(cell, corner)
        where = (cell.name, corner.name, "leakage")
    folder = prepare(cell, folder, text)

    try:
        log = simulated(folder, where)
        if kind == "arc":
            result = {"pin": pin, "side": side, "sense": sense, **parse_arc(log, where, corner.vdd, out_edges)}
        else:
            result = {"states": parse_leakage(log, where, every)}
    except CharError as error:
        return str(folder), str(error)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return str(folder), None


def cell_record(cell, corner, runs):
    return {
        "cell": cell.name,
        "kit": cell.kit,
        "corner": vars(corner),
        "area_um2": cell.area_um2,
        "ports": cell.ports,
        "inputs": cell.inputs,
        "output": cell.output,
        "function": cell.function.liberty(),
        "slews_ns": SLEWS_NS,
        "loads_pf": LOADS_PF,
        "runs": runs,
    }


def characterise(cells, corners, out, jobs):
    """Every arc and the leakage of every cell at every corner. Raises with every failed run named."""
    out = Path(out)
    tasks, records = [], []
    for corner in corners:
        for cell in cells:
            folder = out / corner.name / cell.name
            runs = []
            for pin, side, sense in cell.arcs():
                name = run_name(pin, side)
                runs.append(name)
                tasks.append(("arc", cell, corner, str(folder / name), (pin, side, sense)))
            tasks.append(("leakage", cell, corner, str(folder / "leakage"), None))
            records.append((folder, cell_record(cell, corner, runs)))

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
