"""What the characteriser knows of a cell: ports, function, area and netlist."""
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .logic import Function, side_states

ROOT = Path(__file__).resolve().parents[2]
SUPPLIES = ("VDD", "VSS")

# Kit cells beside ours in the comparison report
PAIRS = {
    "stave_inv_1": "sg13g2_inv_1",
    "stave_inv_2": "sg13g2_inv_2",
    "stave_nand2_1": "sg13g2_nand2_1",
    "stave_nand2_2": "sg13g2_nand2_2",
    "stave_aoi21_1": "sg13g2_a21oi_1",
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
class Cell:
    name: str
    ports: list
    inputs: list
    output: str
    function: Function
    area_um2: float
    netlist: Path
    kit: bool = False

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


def own_cell(name, netlist, lef=ROOT / "build/lef/stave.lef"):
    models = sorted(ROOT.glob(f"cells/*/{name}.v"))
    if len(models) != 1:
        raise ValueError(f"{name}: expected one Verilog model in cells/, found {len(models)}")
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
    return make_cell(name, netlist, output, inputs, function, lef_area(kit_lef(), name), kit=True)


def make_cell(name, netlist, output, inputs, function, area, kit):
    ports = subckt_ports(netlist, name)
    signals = [port for port in ports if port not in SUPPLIES]
    if sorted(signals) != sorted(inputs + [output]) or not all(supply in ports for supply in SUPPLIES):
        raise ValueError(f"{name}: netlist ports {ports} do not match pins {[output] + inputs} and {SUPPLIES}")
    if sorted(function.inputs) != sorted(inputs):
        raise ValueError(f"{name}: function '{function.text}' reads {function.inputs}, inputs are {inputs}")
    ordered = [port for port in ports if port in inputs]
    return Cell(name, ports, ordered, output, function, area, Path(netlist), kit)
