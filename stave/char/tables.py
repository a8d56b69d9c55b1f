"""Liberty's tables for one cell and corner, from the raw results of its runs."""
import json
from dataclasses import dataclass, field
from pathlib import Path

from .deck import QUIET_LOAD_PF
from .logic import when

# Runs of a flip-flop after its clock-to-Q run, which is named by the clock pin
FLOP_RUNS = ("quiet", "setup_rise", "setup_fall", "hold_rise", "hold_fall", "pulse_high", "pulse_low", "leakage")


@dataclass
class Arc:
    pin: str
    sense: str
    cell_rise: list
    cell_fall: list
    rise_transition: list
    fall_transition: list
    rise_power: list  # internal energy in pJ for an output rise
    fall_power: list
    picked: dict = field(default_factory=dict)  # edge: table of the side state kept at each point


@dataclass
class Sequential:
    clock: str
    data: str
    held: dict  # pins held at a fixed level, such as {"RESET_B": 1}
    constraint_slews_ns: list
    setup: dict  # {"rise": table, "fall": table} in ns, "rise" for D rising; table[i][j]: i D slew, j CLK slew
    hold: dict
    min_pulse_width: dict  # {"high": [...], "low": [...]} in ns over constraint_slews_ns (CLK slew)
    clock_power: dict  # {"rise": [...], "fall": [...]} pJ of a CLK edge with Q unchanged, over slews_ns
    data_power: dict  # {"rise": [...], "fall": [...]} pJ of a D edge with CLK low, over slews_ns


@dataclass
class CellData:
    name: str
    kit: bool
    corner: dict
    area_um2: float
    inputs: list
    output: str
    function: str
    slews_ns: list
    loads_pf: list
    arcs: list
    capacitance: dict  # pin: {rise, fall, rise_range, fall_range, samples} in pF; samples [(slew, load, edge, pF)]
    leakage: list  # (state, power in pW)
    sequential: Sequential | None = None

    @property
    def leakage_pw(self):
        return sum(power for _, power in self.leakage) / len(self.leakage)

    def arc(self, pin):
        for arc in self.arcs:
            if arc.pin == pin:
                return arc
        raise KeyError(f"{self.name}: no arc from {pin}")


def capacitance_of(samples):
    """Mean and range of each input edge's charge over VDD, with the samples (slew, load, edge, pF) kept."""
    found = {}
    for edge in ("rise", "fall"):
        values = [value for _slew, _load, sample_edge, value in samples if sample_edge == edge]
        if not values:
            raise ValueError(f"no input charge of a {edge} edge")
        found[edge] = sum(values) / len(values)
        found[f"{edge}_range"] = (min(values), max(values))
    return {**found, "samples": samples}


def read_json(path, what):
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{what}: no {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{what}: {path} is not JSON ({error})") from None


def slowest(candidates):
    """Per table point, the candidate with the greatest delay.

    candidates is a list of (label, delay, transition, energy) tables of one output edge. Returns the delay,
    transition and energy tables of the kept candidates and a table of their labels.
    """
    if not candidates:
        raise ValueError("no side state to pick from")
    rows, columns = len(candidates[0][1]), len(candidates[0][1][0])
    picked = [[None] * columns for _ in range(rows)]
    delay = [[0.0] * columns for _ in range(rows)]
    transition = [[0.0] * columns for _ in range(rows)]
    energy = [[0.0] * columns for _ in range(rows)]
    for row in range(rows):
        for column in range(columns):
            label, worst, slew, joules = max(candidates, key=lambda item: item[1][row][column])
            picked[row][column] = label
            delay[row][column] = worst[row][column]
            transition[row][column] = slew[row][column]
            energy[row][column] = joules[row][column]
    return delay, transition, energy, picked


def greatest(candidates):
    """Per point, the greatest value among equal-length lists."""
    if not candidates or any(len(values) != len(candidates[0]) for values in candidates):
        raise ValueError(f"no values or lists of unequal length to pick from: {candidates}")
    return [max(values) for values in zip(*candidates)]


def leakage_table(record, where):
    """(state, pW) per state; a source held at VDD feeds gate leakage, so its current counts with the supply's."""
    vdd = record["corner"]["vdd"]
    found = []
    for entry in record["states"]:
        levels = {**entry["inputs"], **record.get("held", {})}
        currents = [entry["supply_current_a"]] + [current for name, current in entry["input_currents_a"].items()
                                                   if levels[name]]
        power = -sum(currents) * vdd * 1e12
        if power <= 0:
            raise ValueError(f"{where}: leakage in {when(entry['inputs'])} is not a supply draw ({power:.4g} pW)")
        found.append((entry["inputs"], power))
    return found


def internal_energy(edge, pin, side, vdd, loads, leakage):
    """Internal energy in pJ of one input edge, less leakage over the window.

    Each edge takes half the energy drawn from VDD plus half that returned to VSS, less half the load's CV2.
    A rise and a fall then add up to the supply energy of the cycle less the CV2 that charged the load, while
    neither edge goes negative as it would if the internal capacitance were charged to the rising edge alone.
    """
    before = {**side, pin: 0 if edge["input"] == "rise" else 1}
    after = {**side, pin: 1 if edge["input"] == "rise" else 0}
    quiet = (leakage[key(before)] + leakage[key(after)]) / 2  # pW
    table = []
    for row, (drawn, returned) in enumerate(zip(edge["supply_charge"], edge["ground_charge"])):
        values = []
        for column, (supply, ground) in enumerate(zip(drawn, returned)):
            energy = vdd * (ground - supply) / 2 - loads[column] * vdd * vdd / 2
            values.append(energy - quiet * edge["window_ns"][row][column] * 1e-9)
        table.append(values)
    return table


def key(state):
    return tuple(sorted(state.items()))


def edge_energy(supply, ground, vdd, load_pf, quiet_pw, window_ns):
    """Internal energy in pJ of one edge, shared between the supplies as internal_energy() does.

    load_pf is the load whose CV2 the edge moves, 0 for an edge that leaves Q as it is.
    """
    return vdd * (ground - supply) / 2 - load_pf * vdd * vdd / 2 - quiet_pw * window_ns * 1e-9


# FLIP-FLOPS
def read_flop(folder, record, where):
    """CellData of a flip-flop from its clock, quiet, constraint and leakage runs."""
    vdd = record["corner"]["vdd"]
    flop = record["sequential"]
    clock, data, output = flop["clock"], flop["data"], record["output"]
    if record["inputs"] != [clock, data]:
        raise ValueError(f"{where}: inputs {record['inputs']} are not clock {clock} and data {data}")
    if record["runs"] != [clock, *FLOP_RUNS]:
        raise ValueError(f"{where}: runs {record['runs']} are not {[clock, *FLOP_RUNS]}")
    results = {name: read_json(folder / name / "result.json", f"{where} {name}") for name in record["runs"]}
    leakage = leakage_table({**results["leakage"], "corner": record["corner"]}, f"{where} leakage")
    by_state = {key(state): power for state, power in leakage}

    def quiet(before, after):
        return (by_state[key(before)] + by_state[key(after)]) / 2

    def state(clock_level, data_level, stored):
        return {clock: clock_level, data: data_level, output: stored}

    # Clock to Q
    arc = results[clock]
    tables, charges = {}, {clock: [], data: []}
    for edge, stored in (("rise", 0), ("fall", 1)):
        figures = arc["edges"][edge]
        leak = quiet(state(0, 1 - stored, stored), state(1, 1 - stored, 1 - stored))
        energy = [[edge_energy(supply, ground, vdd, load, leak, window)
                   for supply, ground, load, window in zip(supplies, grounds, record["loads_pf"], windows)]
                  for supplies, grounds, windows in zip(figures["supply_charge"], figures["ground_charge"],
                                                        arc["window_ns"])]
        tables[edge] = (figures["delay"], figures["transition"], energy)
        charges[clock] += [(slew, load, "rise", abs(value) / vdd)
                           for slew, row in zip(record["slews_ns"], figures["input_charge"])
                           for load, value in zip(record["loads_pf"], row)]
    arcs = [Arc(clock, "non_unate", tables["rise"][0], tables["fall"][0], tables["rise"][1], tables["fall"][1],
                tables["rise"][2], tables["fall"][2])]

    # Edges that leave Q as it is
    quiet_run = results["quiet"]
    energies = {(pin, edge): [] for pin in ("clock", "data") for edge in ("rise", "fall")}
    for event in quiet_run["events"]:
        stored, rising = event["stored"], event["edge"] == "rise"
        if event["pin"] == "clock":
            before, after = state(1 - rising, stored, stored), state(int(rising), stored, stored)
        else:
            before, after = state(0, 1 - rising, stored), state(0, int(rising), stored)
        leak = quiet(before, after)
        energies[event["pin"], event["edge"]].append(
            [edge_energy(supply, ground, vdd, 0.0, leak, window) for supply, ground, window
             in zip(event["supply_charge"], event["ground_charge"], quiet_run["window_ns"])])
        pin = clock if event["pin"] == "clock" else data
        charges[pin] += [(slew, QUIET_LOAD_PF, event["edge"], abs(value) / vdd)
                         for slew, value in zip(record["slews_ns"], event["input_charge"])]
    capacitance = {pin: capacitance_of(samples) for pin, samples in charges.items()}

    # Setup, hold and pulse width
    slews = record["constraint_slews_ns"]
    constraints = {"setup": {}, "hold": {}, "pulse": {}}
    for name in FLOP_RUNS:
        if "_" not in name:
            continue
        result = results[name]
        kind, edge = name.split("_")
        if (result["kind"], result["edge"]) != (kind, edge):
            raise ValueError(f"{where} {name}: results are for {result['kind']} {result['edge']}")
        points = result["points"]
        if kind == "pulse":
            expected = [(slew, level) for slew in slews for level in (1, 0)]
            if [(entry["clock_slew"], entry["data"]) for entry in points] != expected:
                raise ValueError(f"{where} {name}: points are not the constraint slews by data 1 and 0")
            constraints[kind][edge] = greatest([[entry["value_ns"] for entry in points if entry["data"] == level]
                                                for level in (1, 0)])
        else:
            expected = [(data_slew, clock_slew) for data_slew in slews for clock_slew in slews]
            if [(entry["data_slew"], entry["clock_slew"]) for entry in points] != expected:
                raise ValueError(f"{where} {name}: points are not the constraint slews, data by clock")
            constraints[kind][edge] = table([entry["value_ns"] for entry in points], len(slews))

    sequential = Sequential(
        clock, data, flop["held"], slews, constraints["setup"], constraints["hold"], constraints["pulse"],
        {edge: greatest(energies["clock", edge]) for edge in ("rise", "fall")},
        {edge: greatest(energies["data", edge]) for edge in ("rise", "fall")})
    return CellData(record["cell"], record["kit"], record["corner"], record["area_um2"], record["inputs"],
                    record["output"], record["function"], record["slews_ns"], record["loads_pf"], arcs,
                    capacitance, leakage, sequential)


def table(values, width):
    return [values[start:start + width] for start in range(0, len(values), width)]


def load_cell(folder):
    """CellData from build/char/CORNER/CELL/."""
    try:
        return read_cell(Path(folder))
    except KeyError as error:
        raise ValueError(f"{folder}: the results lack {error}, so they come from another characteriser") from None


def read_cell(folder):
    record = read_json(folder / "cell.json", folder.name)
    where = f"{record['cell']} {record['corner']['name']}"
    if "sequential" in record:
        return read_flop(folder, record, where)
    vdd = record["corner"]["vdd"]
    leakage = leakage_table({**read_json(folder / "leakage/result.json", f"{where} leakage"), "corner": record["corner"]},
                            f"{where} leakage")
    by_state = {key(state): power for state, power in leakage}

    runs = {}
    for name in record["runs"]:
        result = read_json(folder / name / "result.json", f"{where} {name}")
        runs.setdefault(result["pin"], []).append((name, result))

    arcs, capacitance = [], {}
    for pin in record["inputs"]:
        if pin not in runs:
            raise ValueError(f"{where}: no run for {pin}")
        senses = {result["sense"] for _, result in runs[pin]}
        if len(senses) != 1:
            raise ValueError(f"{where}: {pin} is not unate ({', '.join(sorted(senses))})")
        tables, charges = {"rise": [], "fall": []}, []
        for name, result in runs[pin]:
            for input_edge, edge in result["edges"].items():
                edge = {**edge, "input": input_edge, "window_ns": result["window_ns"]}
                energy = internal_energy(edge, pin, result["side"], vdd, record["loads_pf"], by_state)
                tables[edge["output"]].append((name, edge["delay"], edge["transition"], energy))
                charges += [(slew, load, input_edge, abs(value) / vdd)
                            for slew, row in zip(record["slews_ns"], edge["input_charge"])
                            for load, value in zip(record["loads_pf"], row)]
        rise = slowest(tables["rise"])
        fall = slowest(tables["fall"])
        arcs.append(Arc(pin, senses.pop(), rise[0], fall[0], rise[1], fall[1], rise[2], fall[2],
                        {"rise": rise[3], "fall": fall[3]}))
        capacitance[pin] = capacitance_of(charges)

    return CellData(record["cell"], record["kit"], record["corner"], record["area_um2"], record["inputs"],
                    record["output"], record["function"], record["slews_ns"], record["loads_pf"], arcs,
                    capacitance, leakage)


def load_corner(folder, kit=False):
    """Every cell characterised at one corner, ours or the kit's, in name order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"no characterisation results in {folder}")
    cells = []
    for cell_folder in sorted(path for path in folder.iterdir() if path.is_dir()):
        record = read_json(cell_folder / "cell.json", cell_folder.name)
        if record["kit"] == kit:
            cells.append(load_cell(cell_folder))
    if not cells:
        raise ValueError(f"no {'kit' if kit else 'library'} cell in {folder}")
    return cells
