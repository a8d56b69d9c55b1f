"""What the characteriser knows of a cell: ports, function, area and netlist."""
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .logic import Function, side_states, states

ROOT = Path(__file__).resolve().parents[2]
SUPPLIES = ("VDD", "VSS")

# Kit cells beside ours in the comparison report
PAIRS = {
    "stave_inv_1": "sg13g2_inv_1",
    "stave_inv_2": "sg13g2_inv_2",
    "stave_nand2_1": "sg13g2_nand2_1",
    "stave_nand2_2": "sg13g2_nand2_2",
    "stave_aoi21_1": "sg13g2_a21oi_1",
    "stave_dff_1": "sg13g2_dfrbpq_1",
}

# Library cells whose counterpart is a function that yosys maps onto several kit cells
MAPPED = {
    "stave_maj3_1": "mapped_maj3",
}


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def kit_liberty(corner):
    return kit_folder() / "libs.ref/sg13g2_stdcell/lib" / f"sg13g2_stdcell_{corner}.lib"


def kit_lef():
    return kit_folder() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def models(self):
        """The .lib lines that signoff's own decks use for this corner."""
        folder = kit_folder() / "libs.tech/ngspice/models"
        return [
            f".lib {folder}/cornerMOSlv.lib mos_{self.process}",
            f".lib {folder}/cornerMOShv.lib mos_{self.process}",
            f".lib {folder}/cornerRES.lib res_{self.res}",
            f".lib {folder}/cornerCAP.lib cap_{self.cap}",
            f".lib {folder}/cornerHBT.lib hbt_{self.hbt}",
            f".lib {folder}/cornerDIO.lib dio_{self.process}",
            f".include {folder}/sg13g2_bondpad.lib",
        ]


def corners(limits=ROOT / "signoff/stave.limits.toml"):
    with open(limits, "rb") as file:
        found = tomllib.load(file).get("corner", [])
    if not found:
        raise ValueError(f"{limits}: no [[corner]]")
    keys = ("name", "process", "vdd", "temp", "res", "cap", "hbt")
    return [Corner(**{key: entry[key] for key in keys if key in entry}) for entry in found]


def library_cells(config=ROOT / "signoff/stave.toml"):
    with open(config, "rb") as file:
        return list(tomllib.load(file)["library"]["cells"])


@dataclass
class Flop:
    clock: str
    data: str
    held: dict  # pins tied to a level that keeps them inactive, such as {"RESET_B": 1}


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    output: str
    function: Function
    area_um2: float
    netlist: Path
    kit: bool = False
    flop: Flop | None = None

    def arcs(self):
        """(pin, side state, sense) for every input and every state of the others that lets it through."""
        found = []
        for pin in self.inputs:
            states = side_states(self.function, self.inputs, pin)
            if not states:
                raise ValueError(f"{self.name}: the output never depends on {pin}")
            found.extend((pin, state, sense) for state, sense in states)
        return found


def subckt_ports(netlist, name):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"{netlist}: no .subckt {name}")
    return match.group(1).split()


def lef_area(lef, name):
    text = Path(lef).read_text()
    match = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"{lef}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.MULTILINE)
    if not size:
        raise ValueError(f"{lef}: MACRO {name} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def verilog_function(path, name):
    """Output, inputs and function from a cell's Verilog model with one continuous assignment."""
    text = Path(path).read_text()
    outputs = re.findall(r"^\s*output\s+([^;]+);", text, re.MULTILINE)
    inputs = re.findall(r"^\s*input\s+([^;]+);", text, re.MULTILINE)
    assigns = re.findall(r"^\s*assign\s+(\w+)\s*=\s*([^;]+);", text, re.MULTILINE)
    outputs = [pin.strip() for group in outputs for pin in group.split(",")]
    inputs = [pin.strip() for group in inputs for pin in group.split(",")]
    if len(outputs) != 1 or len(assigns) != 1 or assigns[0][0] != outputs[0]:
        raise ValueError(f"{path}: {name} needs one output and one assign to it")
    return outputs[0], inputs, Function(assigns[0][1])


STORED = "IQ"
EDGE_BLOCK = re.compile(r"^\s*always\s*@\s*\(\s*posedge\s+(\w+)\s*\)\s*(\w+)\s*<=\s*(\w+)\s*;", re.MULTILINE)


def verilog_flop(path, name):
    """Output, clock and data of a model that stores D at the rising clock edge; a specify block is ignored."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(path).read_text(), flags=re.DOTALL)
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.DOTALL)
    outputs = [pin.strip() for group in re.findall(r"^\s*output\s+([^;]+);", text, re.MULTILINE)
               for pin in group.split(",")]
    inputs = [pin.strip() for group in re.findall(r"^\s*input\s+([^;]+);", text, re.MULTILINE)
              for pin in group.split(",")]
    blocks = EDGE_BLOCK.findall(text)
    if len(outputs) != 1 or len(blocks) != 1 or re.search(r"^\s*assign\b", text, re.MULTILINE):
        raise ValueError(f"{path}: {name} needs one output and one always @(posedge ...) block")
    clock, stored, data = blocks[0]
    if stored != outputs[0] or sorted(inputs) != sorted([clock, data]) or clock == data:
        raise ValueError(f"{path}: {name} stores {data} into {stored} at {clock}, its pins are {outputs} and {inputs}")
    return outputs[0], Flop(clock, data, {})


def own_cell(name, netlist, lef=ROOT / "build/lef/stave.lef"):
    models = sorted(ROOT.glob(f"cells/*/{name}.v"))
    if len(models) != 1:
        raise ValueError(f"{name}: expected one Verilog model in cells/, found {len(models)}")
    if re.search(r"^\s*always\b", models[0].read_text(), re.MULTILINE):
        output, flop = verilog_flop(models[0], name)
        return make_flop(name, netlist, output, flop, lef_area(lef, name), kit=False)
    output, inputs, function = verilog_function(models[0], name)
    return make_cell(name, netlist, output, inputs, function, lef_area(lef, name), kit=False)


# LIBERTY LOOKUP
def unquoted(value):
    return str(value).strip('"')


def only(group, kind, name=None):
    """The one subgroup of that kind (and name); liberty-parser's get_group asserts instead of raising."""
    found = [entry for entry in group.get_groups(kind) if name is None or unquoted(entry.args[0]) == name]
    if len(found) != 1:
        raise ValueError(f"expected one {kind} {name or ''} group, found {len(found)}".replace("  ", " "))
    return found[0]


def inactive_levels(group, name, inputs):
    """Levels of the pins of a flip-flop's clear and preset that keep both off, as {pin: level}."""
    conditions = [Function(unquoted(group[key])) for key in ("clear", "preset") if group[key] is not None]
    pins = sorted({pin for condition in conditions for pin in condition.inputs})
    if not set(pins) <= set(inputs):
        raise ValueError(f"{name}: clear or preset reads {pins}, inputs are {inputs}")
    for state in states(pins):
        if not any(condition(state) for condition in conditions):
            return state
    raise ValueError(f"{name}: clear and preset are never both off")


def liberty_flop(group, name, inputs):
    """The ff group of a kit cell as a Flop, or None for a cell without one."""
    found = group.get_groups("ff")
    if not found:
        return None
    if len(found) != 1 or group.get_groups("latch"):
        raise ValueError(f"{name}: expected one ff group and no latch")
    ff = found[0]
    clock, data = (unquoted(ff[key]) if ff[key] is not None else None for key in ("clocked_on", "next_state"))
    if clock not in inputs or data not in inputs or clock == data:
        raise ValueError(f"{name}: ff clocked_on {clock} and next_state {data} are not two of its inputs {inputs}")
    held = inactive_levels(ff, name, inputs)
    if sorted([clock, data, *held]) != sorted(inputs):
        raise ValueError(f"{name}: inputs {inputs} are not clock, data, clear and preset")
    return Flop(clock, data, held)


def liberty_pins(liberty, name):
    """Output, inputs and function of a kit cell in a Liberty already parsed by liberty-parser."""
    try:
        group = only(liberty, "cell", name)
    except ValueError:
        raise ValueError(f"{name}: not once in the kit's Liberty") from None
    output, inputs, function = None, [], None
    for pin in group.get_groups("pin"):
        pin_name = unquoted(pin.args[0])
        direction = unquoted(pin["direction"])
        if direction == "output":
            if output is not None:
                raise ValueError(f"{name}: more than one output")
            if pin["function"] is None:
                raise ValueError(f"{name}: output {pin_name} has no function in the kit's Liberty")
            output, function = pin_name, Function(unquoted(pin["function"]))
        elif direction == "input":
            inputs.append(pin_name)
    if output is None:
        raise ValueError(f"{name}: no output pin in the kit's Liberty")
    return output, inputs, function


def kit_cell(name, netlist, liberty):
    """A kit cell, its function taken from a kit Liberty already parsed by liberty-parser."""
    output, inputs, function = liberty_pins(liberty, name)
    flop = liberty_flop(only(liberty, "cell", name), name, inputs)
    if flop is not None:
        if function.text != STORED:
            raise ValueError(f"{name}: output {output} has function {function.text}, not {STORED}")
        return make_flop(name, netlist, output, flop, lef_area(kit_lef(), name), kit=True)
    return make_cell(name, netlist, output, inputs, function, lef_area(kit_lef(), name), kit=True)


def make_flop(name, netlist, output, flop, area, kit):
    """A flip-flop whose inputs are its clock and data; the held pins are tied, not characterised."""
    ports = subckt_ports(netlist, name)
    signals = [port for port in ports if port not in SUPPLIES]
    pins = [output, flop.clock, flop.data, *flop.held]
    if sorted(signals) != sorted(pins) or not all(supply in ports for supply in SUPPLIES):
        raise ValueError(f"{name}: netlist ports {ports} do not match pins {pins} and {SUPPLIES}")
    return Cell(name, ports, [flop.clock, flop.data], output, Function(STORED), area, Path(netlist), kit, flop)


def make_cell(name, netlist, output, inputs, function, area, kit):
    ports = subckt_ports(netlist, name)
    signals = [port for port in ports if port not in SUPPLIES]
    if sorted(signals) != sorted(inputs + [output]) or not all(supply in ports for supply in SUPPLIES):
        raise ValueError(f"{name}: netlist ports {ports} do not match pins {[output] + inputs} and {SUPPLIES}")
    if sorted(function.inputs) != sorted(inputs):
        raise ValueError(f"{name}: function '{function.text}' reads {function.inputs}, inputs are {inputs}")
    ordered = [port for port in ports if port in inputs]
    return Cell(name, ports, ordered, output, function, area, Path(netlist), kit)
