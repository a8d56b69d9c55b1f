import json
import subprocess
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .cells import (ROOT, SUPPLIES, kit_lef, kit_liberty, lef_area, liberty_pins, make_cell, only, subckt_ports,
                    unquoted, verilog_function)
from .figures import condition, index, interpolate, values
from .logic import Function, side_states, states, when

# Composite name: RTL relative to the project and its top module
DESIGNS = {
    "mapped_maj3": ("stave/char/maj3.v", "maj3"),
}

# yosys maps with one corner's Liberty, and the cells it picks stand at every corner.
MAPPING_CORNER = "typ_1p20V_25C"

# Kit cells that are not logic
DONT_USE = ("sg13g2_antennanp", "sg13g2_decap_*", "sg13g2_fill_*", "sg13g2_tiehi", "sg13g2_tielo", "sg13g2_sighold",
            "sg13g2_dlygate4sd*")

GENERATOR = "stave.char.mapped"


class MappingError(ValueError):
    """A mapping that yosys did not make, that cannot be built, or that does not compute its RTL's function."""


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict  # pin: net


@dataclass
class Mapping:
    name: str
    output: str
    inputs: list
    function: Function
    instances: list

    def ports(self):
        return [self.output] + self.inputs + list(SUPPLIES)

    def cells(self):
        """The kit cells used, each once, in the order they first appear."""
        return list(dict.fromkeys(instance.cell for instance in self.instances))

    def counts(self):
        return Counter(instance.cell for instance in self.instances)


def rtl_function(name):
    rtl, top = DESIGNS[name]
    try:
        return verilog_function(ROOT / rtl, top)
    except (OSError, ValueError) as error:
        raise MappingError(f"{name}: {error}") from None


# YOSYS
def script(name, liberty, netlist):
    rtl, top = DESIGNS[name]
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    return "\n".join([
        f"# {name}: written by {GENERATOR}, run by yosys from {ROOT}",
        f"read_liberty -lib {liberty}",
        f"read_verilog {rtl}",
        f"synth -flatten -top {top}",
        f"abc -liberty {liberty} {dont_use}",
        "opt_clean -purge",
        "check -assert -mapped",
        f"select {top}",
        f"write_json -selected {netlist}",
    ]) + "\n"


def synthesise(name, folder):
    """yosys on the design's RTL; the path of the mapped netlist, yosys's JSON. Script and log stay beside it."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist, log, commands = (folder / f"{name}{suffix}" for suffix in (".yosys.json", ".yosys.log", ".ys"))
    netlist.unlink(missing_ok=True)
    log.unlink(missing_ok=True)
    commands.write_text(script(name, kit_liberty(MAPPING_CORNER), netlist))

    # The RTL is named relative to the project, so the netlist's source attributes carry no machine's folders.
    try:
        done = subprocess.run(["yosys", "-s", str(commands)], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise MappingError(f"{name}: yosys is not on PATH, so the mapping cannot be made") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        errors = [line.strip() for line in (done.stdout + done.stderr).splitlines() if line.startswith("ERROR")]
        said = errors[0] if errors else "no ERROR line"
        raise MappingError(f"{name}: yosys exited with {done.returncode} ({said}), see {log}")
    if not netlist.exists():
        raise MappingError(f"{name}: yosys wrote no netlist {netlist}, see {log}")
    return netlist


def read_netlist(path, name):
    """The mapping in yosys's JSON netlist, its nets renamed: ports keep their names, inner nets become n1, n2..."""
    output, inputs, function = rtl_function(name)
    top = DESIGNS[name][1]
    try:
        data = json.loads(Path(path).read_text())
        module = data["modules"][top]
        ports, cells = module["ports"], module["cells"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise MappingError(f"{path}: no yosys netlist of {top} ({type(error).__name__}: {error})") from None

    nets = {}
    for port, entry in ports.items():
        bits = entry["bits"]
        if len(bits) != 1 or not isinstance(bits[0], int):
            raise MappingError(f"{path}: port {port} is not one bit of a net")
        if bits[0] in nets:
            raise MappingError(f"{path}: port {port} is wired straight to port {nets[bits[0]]}")
        nets[bits[0]] = port
    found = {port: entry["direction"] for port, entry in ports.items()}
    wanted = {output: "output", **{pin: "input" for pin in inputs}}
    if found != wanted:
        raise MappingError(f"{path}: ports {found} are not those of the RTL, {wanted}")

    instances = []
    for number, (cell_name, cell) in enumerate(cells.items(), 1):
        if cell["type"].startswith("$"):
            raise MappingError(f"{path}: {cell_name} is {cell['type']}, left unmapped")
        pins = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise MappingError(f"{path}: pin {pin} of {cell['type']} {cell_name} is tied to {bits}")
            if bits[0] not in nets:
                nets[bits[0]] = f"n{len(nets) - len(ports) + 1}"
            pins[pin] = nets[bits[0]]
        instances.append(Instance(f"X{number}", cell["type"], pins))
    if not instances:
        raise MappingError(f"{path}: {top} holds no cell")
    return Mapping(name, output, inputs, function, instances)


# FUNCTION
def cell_pins(liberty, mapping):
    """{cell: (output, inputs, function)} from the kit's Liberty; every instance must connect every pin."""
    found = {}
    for instance in mapping.instances:
        if instance.cell not in found:
            try:
                found[instance.cell] = liberty_pins(liberty, instance.cell)
            except ValueError as error:
                raise MappingError(f"{mapping.name}: {error}") from None
        output, inputs, _ = found[instance.cell]
        if sorted(instance.pins) != sorted([output] + inputs):
            raise MappingError(f"{mapping.name}: {instance.name} connects {sorted(instance.pins)}, "
                               f"{instance.cell} has {sorted([output] + inputs)}")
    return found


def order(mapping, pins):
    """The instances, each after those that drive its inputs. Fails on an undriven net, two drivers or a loop."""
    driven = set(mapping.inputs)
    placed, waiting = [], list(mapping.instances)
    while waiting:
        ready = [instance for instance in waiting
                 if all(instance.pins[pin] in driven for pin in pins[instance.cell][1])]
        if not ready:
            names = ", ".join(instance.name for instance in waiting)
            raise MappingError(f"{mapping.name}: {names} wait on nets that nothing drives, or on each other")
        for instance in ready:
            net = instance.pins[pins[instance.cell][0]]
            if net in driven:
                raise MappingError(f"{mapping.name}: net {net} has more than one driver")
            driven.add(net)
        placed += ready
        waiting = [instance for instance in waiting if all(instance is not other for other in ready)]
    if mapping.output not in driven:
        raise MappingError(f"{mapping.name}: no cell drives {mapping.output}")
    return placed


def evaluate(mapping, pins, state, placed=None):
    """Every net's value for one state of the inputs, from the cells' Liberty functions."""
    found = dict(state)
    for instance in placed or order(mapping, pins):
        output, inputs, function = pins[instance.cell]
        found[instance.pins[output]] = function({pin: found[instance.pins[pin]] for pin in inputs})
    return found


def check_function(mapping, pins):
    """Fails unless the mapped netlist gives the RTL's output for every state of the inputs."""
    placed = order(mapping, pins)
    for state in states(mapping.inputs):
        got = evaluate(mapping, pins, state, placed)[mapping.output]
        wanted = mapping.function(state)
        if got != wanted:
            raise MappingError(f"{mapping.name}: the mapped netlist gives {mapping.output}={got} at {when(state)}, "
                               f"the RTL gives {wanted}")


def mapped(name, folder, liberty):
    """The design mapped by yosys, its files under folder, checked against its RTL's function."""
    mapping = read_netlist(synthesise(name, folder), name)
    check_function(mapping, cell_pins(liberty, mapping))
    return mapping


def kit_cells(name, liberty):
    """The kit cells that a fresh mapping uses; yosys runs in a folder of its own that goes afterwards."""
    with tempfile.TemporaryDirectory(prefix=f"{name}-") as folder:
        return mapped(name, folder, liberty).cells()


# COMPOSITE
def area(mapping, lef=None):
    lef = lef or kit_lef()
    try:
        return round(sum(lef_area(lef, instance.cell) for instance in mapping.instances), 6)
    except (OSError, ValueError) as error:
        raise MappingError(f"{mapping.name}: {error}") from None


def composite(mapping, pins, netlists):
    """SPICE text: each used kit cell's extracted netlist, then the composite subcircuit instantiating them."""
    netlists = Path(netlists)
    lines = [f"* {mapping.name}: written by {GENERATOR} from the yosys mapping of {DESIGNS[mapping.name][0]} "
             "onto the kit's extracted cells", ""]
    ports, defined = {}, {mapping.name.lower(): "the composite"}
    for cell in mapping.cells():
        path = netlists / f"{cell}.spice"
        if not path.is_file():
            raise MappingError(f"{mapping.name}: no extracted netlist {path} for {cell}")
        text = path.read_text()
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() in (".include", ".inc", ".lib"):
                raise MappingError(f"{path}: '{line.strip()}' names another file, which the run folder would lack")
            if words[0].lower() == ".subckt" and len(words) > 1:
                if words[1].lower() in defined:
                    raise MappingError(f"{path}: .subckt {words[1]} is also defined by {defined[words[1].lower()]}")
                defined[words[1].lower()] = path
        try:
            ports[cell] = subckt_ports(path, cell)
        except ValueError as error:
            raise MappingError(str(error)) from None
        output, inputs, _ = pins[cell]
        signals = [port for port in ports[cell] if port not in SUPPLIES]
        if sorted(signals) != sorted([output] + inputs) or not all(supply in ports[cell] for supply in SUPPLIES):
            raise MappingError(f"{path}: ports {ports[cell]} do not match pins {[output] + inputs} and {SUPPLIES}")
        lines += [text.rstrip(), ""]

    lines.append(f".subckt {mapping.name} {' '.join(mapping.ports())}")
    for instance in mapping.instances:
        nets = [port if port in SUPPLIES else instance.pins[port] for port in ports[instance.cell]]
        lines.append(f"{instance.name} {' '.join(nets)} {instance.cell}")
    lines += [f".ends {mapping.name}", ""]
    return "\n".join(lines)


def summary(mapping, liberty_path, creator):
    return {
        "generator": GENERATOR,
        "design": mapping.name,
        "rtl": DESIGNS[mapping.name][0],
        "yosys": creator,
        "liberty": str(liberty_path),
        "output": mapping.output,
        "inputs": mapping.inputs,
        "function": mapping.function.liberty(),
        "instances": [{"name": each.name, "cell": each.cell, "pins": each.pins} for each in mapping.instances],
        "area_um2": area(mapping),
    }


def from_summary(record):
    instances = [Instance(each["name"], each["cell"], each["pins"]) for each in record["instances"]]
    return Mapping(record["design"], record["output"], record["inputs"], Function(record["function"]), instances)


def composite_cell(name, liberty, netlists, out):
    """The composite as a kit cell for the characteriser, after yosys has mapped it into out.

    Writes out/NAME.spice, the netlist the runs include, and out/NAME.json, which the report reads.
    """
    out = Path(out)
    record_path = out / f"{name}.json"
    record_path.unlink(missing_ok=True)
    mapping = mapped(name, out, liberty)
    pins = cell_pins(liberty, mapping)
    netlist = out / f"{name}.spice"
    netlist.write_text(composite(mapping, pins, netlists))
    creator = json.loads((out / f"{name}.yosys.json").read_text()).get("creator", "yosys, version not written")
    record = summary(mapping, kit_liberty(MAPPING_CORNER), creator)
    cell = make_cell(name, netlist, mapping.output, mapping.inputs, mapping.function, record["area_um2"], kit=True)
    record_path.write_text(json.dumps(record, indent=1) + "\n")
    return cell


# KIT LIBERTY
@dataclass
class Timing:
    condition: Function  # None for the group without a when
    tables: dict
    slews: list
    loads: list


class Timed:
    """The mapping timed through its cells' own tables in one kit Liberty, as a static timer would with no wires.

    Each inner net is loaded by the Liberty capacitance, for its edge, of the pins it drives.
    """

    def __init__(self, mapping, liberty):
        self.mapping = mapping
        self.pins = cell_pins(liberty, mapping)
        self.placed = order(mapping, self.pins)
        self.timings, self.capacitance, self.leakage, self.areas = {}, {}, {}, {}
        for cell in mapping.cells():
            self.read_cell(liberty, cell)

    def read_cell(self, liberty, cell):
        group = only(liberty, "cell", cell)
        self.areas[cell] = float(group["area"])
        self.capacitance[cell], self.timings[cell] = {}, {}
        for pin in group.get_groups("pin"):
            name = unquoted(pin.args[0])
            if unquoted(pin["direction"]) == "input":
                self.capacitance[cell][name] = {"rise": float(pin["rise_capacitance"] or pin["capacitance"]),
                                                "fall": float(pin["fall_capacitance"] or pin["capacitance"])}
                continue
            for timing in pin.get_groups("timing"):
                text = condition(timing)
                tables = {table: values(timing, table)
                          for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
                self.timings[cell].setdefault(unquoted(timing["related_pin"]), []).append(
                    Timing(None if text is None else Function(text), tables, index(timing, "cell_rise", 1),
                           index(timing, "cell_rise", 2)))
        default = group["cell_leakage_power"]
        self.leakage[cell] = ([(Function(unquoted(entry["when"])), float(entry["value"]))
                               for entry in group.get_groups("leakage_power") if entry["when"] is not None],
                              None if default is None else float(default))

    def area_um2(self):
        return sum(self.areas[instance.cell] for instance in self.mapping.instances)

    def net_load(self, net, edge):
        """pF that the cells' pins on a net present to an edge of it."""
        total = 0.0
        for instance in self.mapping.instances:
            for pin in self.pins[instance.cell][1]:
                if instance.pins[pin] == net:
                    total += self.capacitance[instance.cell][pin][edge]
        return total

    def input_capacitance(self, pin):
        return (self.net_load(pin, "rise") + self.net_load(pin, "fall")) / 2

    def stage(self, cell, related, state, edge, slew, load):
        """Delay and transition of one cell for an output edge, from the timing that holds in state, else the
        unconditional one; where several hold, the slowest."""
        groups = self.timings[cell].get(related, [])
        held = [group for group in groups if group.condition is not None and group.condition(state)]
        held = held or [group for group in groups if group.condition is None]
        if not held:
            raise MappingError(f"{cell}: no timing from {related} when {when(state)} in the kit's Liberty")
        return max((interpolate(group.tables[f"cell_{edge}"], group.slews, group.loads, slew, load),
                    interpolate(group.tables[f"{edge}_transition"], group.slews, group.loads, slew, load))
                   for group in held)

    def switch(self, pin, side, edge, slew, load):
        """Delay and output transition in ns when pin makes edge with the other inputs held at side."""
        low, high = ({**side, pin: 0}, {**side, pin: 1}) if edge == "rise" else ({**side, pin: 1}, {**side, pin: 0})
        before = evaluate(self.mapping, self.pins, low, self.placed)
        after = evaluate(self.mapping, self.pins, high, self.placed)
        events = {pin: (0.0, slew)}
        for instance in self.placed:
            output, inputs, _ = self.pins[instance.cell]
            net = instance.pins[output]
            if before[net] == after[net]:
                continue
            moving = [each for each in inputs if instance.pins[each] in events]
            if len(moving) != 1:
                raise MappingError(f"{self.mapping.name}: {len(moving)} inputs of {instance.name} switch together "
                                   f"when {pin} switches, and the Liberty times one at a time")
            start, slope = events[instance.pins[moving[0]]]
            out_edge = "rise" if after[net] else "fall"
            state = {each: before[instance.pins[each]] for each in inputs if each != moving[0]}
            total = self.net_load(net, out_edge) + (load if net == self.mapping.output else 0.0)
            delay, transition = self.stage(instance.cell, moving[0], state, out_edge, slope, total)
            events[net] = (start + delay, transition)
        if self.mapping.output not in events:
            raise MappingError(f"{self.mapping.name}: {self.mapping.output} does not follow {pin} when {when(side)}")
        return events[self.mapping.output]

    def sense(self, pin):
        senses = {sense for _, sense in side_states(self.mapping.function, self.mapping.inputs, pin)}
        if len(senses) != 1:
            raise MappingError(f"{self.mapping.name}: {pin} is not unate")
        return senses.pop()

    def point(self, pin, out_edge, slew, load):
        """Delay and transition in ns for an output edge from pin, the slowest state of the other inputs kept."""
        found = []
        for side, sense in side_states(self.mapping.function, self.mapping.inputs, pin):
            flipped = {"rise": "fall", "fall": "rise"}[out_edge]
            found.append(self.switch(pin, side, out_edge if sense == "positive_unate" else flipped, slew, load))
        if not found:
            raise MappingError(f"{self.mapping.name}: the output never depends on {pin}")
        return max(found)

    def leakage_pw(self):
        """Sum over the cells, mean over the states of the inputs, each cell in its own state."""
        totals = []
        for state in states(self.mapping.inputs):
            found = evaluate(self.mapping, self.pins, state, self.placed)
            total = 0.0
            for instance in self.mapping.instances:
                output, inputs, _ = self.pins[instance.cell]
                local = {pin: found[instance.pins[pin]] for pin in inputs + [output]}
                conditions, default = self.leakage[instance.cell]
                matched = [value for test, value in conditions if test(local)]
                if len(matched) > 1:
                    raise MappingError(f"{instance.cell}: {len(matched)} leakage states hold at {when(local)}")
                if not matched and default is None:
                    raise MappingError(f"{instance.cell}: no leakage at {when(local)} in the kit's Liberty")
                total += matched[0] if matched else default
            totals.append(total)
        return sum(totals) / len(totals)
