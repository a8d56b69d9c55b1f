"""Holds the flow's final netlist to the structural source netlist that it was routed from."""

import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import BlockError

PORT_KINDS = ("input", "output", "inout")
NET_KINDS = PORT_KINDS + ("wire", "tri", "supply0", "supply1")
KEYWORDS = NET_KINDS + ("module", "endmodule", "assign", "signed",
                         "reg", "always", "initial", "parameter", "localparam", "generate", "specify")

# Kit cells that the flow may add, by kind
ADDITIONS = {
    "clock_buffer": re.compile(r"sg13g2_buf_\d+$"),
    "tie": re.compile(r"sg13g2_tie(hi|lo)$"),
    "fill": re.compile(r"sg13g2_fill_\d+$"),
    "decap": re.compile(r"sg13g2_decap_\d+$"),
}
BUFFER_PINS = {"A", "X"}
CLOCK_PIN = "CLK"

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+(?![A-Za-z0-9_$]))
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;:.=\#])
""", re.VERBOSE | re.DOTALL)

DIGIT_BITS = {"b": 1, "o": 3, "h": 4}


@dataclass
class Token:
    kind: str  # id, keyword, number, constant or the symbol itself
    text: str
    line: int


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict  # pin: list of bits, a bit being a net name or a constant such as 1'b1
    path: Path
    line: int


@dataclass
class Module:
    name: str
    path: Path
    line: int
    ports: list = field(default_factory=list)
    kinds: dict = field(default_factory=dict)  # net: declared kind
    ranges: dict = field(default_factory=dict)  # net: (msb, lsb), for buses only
    instances: dict = field(default_factory=dict)
    assigns: list = field(default_factory=list)  # (left bits, right bits, line)

    def port_bits(self):
        return {bit for port in self.ports for bit in self.bits(port)}

    def bits(self, net):
        if net not in self.ranges:
            return [net]
        msb, lsb = self.ranges[net]
        step = -1 if msb >= lsb else 1
        return [f"{net}[{index}]" for index in range(msb, lsb + step, step)]


# TOKENS

def tokens(path, text):
    found, at, line = [], 0, 1
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise BlockError(f"{path}:{line}: cannot read {text[at:at + 20].splitlines()[0]!r}")
        kind, word = match.lastgroup, match.group()
        if kind == "escaped":
            found.append(Token("id", word[1:], line))
        elif kind == "name":
            found.append(Token("keyword" if word in KEYWORDS else "id", word, line))
        elif kind in ("number", "constant"):
            found.append(Token(kind, word, line))
        elif kind == "symbol":
            found.append(Token(word, word, line))
        line += word.count("\n")
        at = match.end()
    return found


def constant_bits(path, token):
    size, _, value = token.text.partition("'")
    value = value.lstrip("sS")
    base, digits = value[0].lower(), value[1:].replace("_", "").lower()
    if base == "d":
        if not digits.isdigit():
            raise BlockError(f"{path}:{token.line}: decimal constant {token.text} has a digit that is not decimal")
        bits = format(int(digits), "b")
    else:
        bits = ""
        for digit in digits:
            if digit in "xz?":
                bits += ("z" if digit == "?" else digit) * DIGIT_BITS[base]
            elif int(digit, 16) < 2 ** DIGIT_BITS[base]:
                bits += format(int(digit, 16), f"0{DIGIT_BITS[base]}b")
            else:
                raise BlockError(f"{path}:{token.line}: constant {token.text} has a digit out of its base")
    width = int(size) if size else 32
    fill = bits[0] if bits[0] in "xz" else "0"
    bits = (fill * width + bits)[-width:]
    return [f"1'b{bit}" for bit in bits]


# READER

class Reader:
    def __init__(self, path):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise BlockError(f"{self.path}: cannot read the netlist ({type(error).__name__}: {error})") from None
        self.tokens = tokens(self.path, text)
        self.at = 0

    def fail(self, message, token=None):
        token = token or self.peek()
        where = token.line if token else "end"
        raise BlockError(f"{self.path}:{where}: {message}")

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self, kind, what=None):
        token = self.peek()
        if token is None:
            self.fail(f"file ends where {what or kind!r} is expected")
        if token.kind != kind:
            self.fail(f"{what or repr(kind)} expected, found {token.text!r}")
        self.at += 1
        return token

    def takes(self, kind):
        token = self.peek()
        if token is not None and token.kind == kind:
            self.at += 1
            return True
        return False

    def keyword(self, word):
        token = self.peek()
        return token is not None and token.kind == "keyword" and token.text == word

    def modules(self):
        found = {}
        while self.peek() is not None:
            if not self.keyword("module"):
                self.fail(f"'module' expected, found {self.peek().text!r}")
            module = self.module()
            if module.name in found:
                self.fail(f"module {module.name} is defined twice")
            found[module.name] = module
        if not found:
            raise BlockError(f"{self.path}: no module in the netlist")
        return found

    def module(self):
        start = self.take("keyword")
        module = Module(self.take("id", "module name").text, self.path, start.line)
        if self.takes("("):
            if not self.takes(")"):
                module.ports.append(self.take("id", "port name").text)
                while self.takes(","):
                    module.ports.append(self.take("id", "port name").text)
                self.take(")")
        self.take(";")

        while not self.keyword("endmodule"):
            token = self.peek()
            if token is None:
                self.fail(f"module {module.name} has no endmodule")
            if token.kind == "keyword" and token.text in NET_KINDS:
                self.declaration(module)
            elif self.keyword("assign"):
                self.assign(module)
            elif token.kind == "id":
                self.instances(module)
            else:
                self.fail(f"statement in module {module.name} starts with {token.text!r}")
        self.at += 1

        for port in module.ports:
            if module.kinds.get(port) not in PORT_KINDS:
                self.fail(f"port {port} of module {module.name} has no direction", start)
        for net, kind in module.kinds.items():
            if kind in PORT_KINDS and net not in module.ports:
                self.fail(f"{kind} {net} is not in the port list of module {module.name}", start)
        for instance in module.instances.values():
            instance.pins = {pin: self.bits(module, parts, instance.line) for pin, parts in instance.pins.items()}
        module.assigns = [(self.bits(module, left, line), self.bits(module, right, line), line)
                          for left, right, line in module.assigns]
        for left, right, line in module.assigns:
            if len(left) != len(right):
                self.fail(f"assign of {len(right)} bits to {len(left)} bits at line {line}", start)
        return module

    def declaration(self, module):
        kind = self.take("keyword").text
        if kind in PORT_KINDS and self.keyword("wire"):
            self.at += 1
        if self.keyword("signed"):
            self.at += 1
        bounds = self.range() if self.takes("[") else None
        while True:
            token = self.take("id", "net name")
            known = module.kinds.get(token.text)
            if known is not None and not (known in PORT_KINDS and kind == "wire"):
                self.fail(f"net {token.text} of module {module.name} is declared twice", token)
            if known is None:
                module.kinds[token.text] = kind
            if bounds is not None:
                module.ranges[token.text] = bounds
            if not self.takes(","):
                break
        self.take(";")

    def range(self):
        msb = int(self.take("number", "bus bound").text)
        self.take(":")
        lsb = int(self.take("number", "bus bound").text)
        self.take("]")
        return msb, lsb

    def assign(self, module):
        line = self.take("keyword").line
        left = self.expression()
        self.take("=")
        right = self.expression()
        self.take(";")
        module.assigns.append((left, right, line))

    def instances(self, module):
        cell = self.take("id").text
        if self.peek() is not None and self.peek().kind == "#":
            self.fail(f"parameters of a {cell} instance; a structural netlist has none")
        while True:
            token = self.take("id", f"name of a {cell} instance")
            if token.text in module.instances:
                self.fail(f"instance {token.text} of module {module.name} is named twice", token)
            pins = {}
            self.take("(", f"'(' after instance {token.text}")
            if not self.takes(")"):
                while True:
                    if not self.takes("."):
                        self.fail(f"instance {token.text} connects a pin by position, not by name")
                    pin = self.take("id", f"pin name of instance {token.text}").text
                    if pin in pins:
                        self.fail(f"instance {token.text} connects pin {pin} twice")
                    self.take("(")
                    pins[pin] = [] if self.peek() is not None and self.peek().kind == ")" else self.expression()
                    self.take(")")
                    if not self.takes(","):
                        break
                self.take(")", f"')' closing instance {token.text}")
            module.instances[token.text] = Instance(token.text, cell, pins, self.path, token.line)
            if not self.takes(","):
                break
        self.take(";", f"';' after instance {token.text}")

    def expression(self):
        """Parts of a connection or assign side, resolved into bits once the whole module is declared."""
        token = self.peek()
        if token is None:
            self.fail("file ends inside a connection")
        if token.kind == "constant":
            self.at += 1
            return [("constant", constant_bits(self.path, token))]
        if token.kind == "{":
            self.at += 1
            parts = self.expression()
            while self.takes(","):
                parts += self.expression()
            self.take("}")
            return parts
        name = self.take("id", "net, constant or concatenation").text
        if not self.takes("["):
            return [("net", name, None)]
        first = int(self.take("number", "bit index").text)
        last = int(self.take("number", "bit index").text) if self.takes(":") else first
        self.take("]")
        return [("net", name, (first, last))]

    def bits(self, module, parts, line):
        found = []
        for part in parts:
            if part[0] == "constant":
                found += part[1]
                continue
            _, name, select = part
            if select is None:
                found += module.bits(name)
                continue
            if name not in module.ranges:
                raise BlockError(f"{self.path}:{line}: {name} is not a bus, yet a bit of it is taken")
            low, high = sorted(module.ranges[name])
            first, last = select
            if not (low <= first <= high and low <= last <= high):
                raise BlockError(f"{self.path}:{line}: {name}[{first}:{last}] is outside {name}'s bounds")
            step = -1 if first >= last else 1
            found += [f"{name}[{index}]" for index in range(first, last + step, step)]
        return found


def read(paths):
    """The modules of one or more structural Verilog files, by name."""
    modules = {}
    for path in paths:
        for name, module in Reader(path).modules().items():
            if name in modules:
                raise BlockError(f"{path}:{module.line}: module {name} is also defined in {modules[name].path}")
            modules[name] = module
    return modules


# SOURCE

def flatten(modules, name, prefix="", within=()):
    """The leaf instances under module name, named by their path with '.' between levels, as yosys flattens."""
    if name in within:
        raise BlockError(f"{modules[name].path}: module {name} instantiates itself through {' > '.join(within)}")
    leaves = {}
    for instance in modules[name].instances.values():
        path = prefix + instance.name
        if instance.cell in modules:
            found = flatten(modules, instance.cell, path + ".", within + (name,))
        else:
            found = {path: instance}
        for leaf, held in found.items():
            if leaf in leaves:
                raise BlockError(f"{held.path}:{held.line}: instance {leaf} is named twice once flattened")
            leaves[leaf] = held
    return leaves


def flat_module(path, modules):
    if len(modules) != 1:
        raise BlockError(f"{path}: {len(modules)} modules ({', '.join(modules)}); the final netlist must be flat")
    return next(iter(modules.values()))


# CLOCK TREE

class Nets:
    """Bits joined by assign statements, each class named by one of its bits."""

    def __init__(self, module):
        self.parent = {}
        for left, right, _ in module.assigns:
            for one, other in zip(left, right):
                self.parent[self.find(one)] = self.find(other)

    def find(self, bit):
        while self.parent.get(bit, bit) != bit:
            bit = self.parent[bit]
        return bit

    def members(self, net):
        return {bit for bit in self.parent if self.find(bit) == net} | {net}


def clock_buffers(final, module, buffers, source, clock_port):
    """Problems with the added sg13g2_buf_* instances, none if each is a clock tree buffer."""
    problems = []
    nets = Nets(module)
    ports = module.port_bits()

    loads = {}
    for instance in module.instances.values():
        for pin, bits in instance.pins.items():
            for bit in bits:
                loads.setdefault(nets.find(bit), []).append((instance, pin))

    ends = {}
    for instance in buffers:
        shape = {pin: bits for pin, bits in instance.pins.items()}
        if set(shape) != BUFFER_PINS or any(len(bits) != 1 or bits[0].startswith("1'b") for bits in shape.values()):
            pins = ", ".join(f"{pin}({' '.join(bits)})" for pin, bits in sorted(shape.items())) or "none"
            problems.append(f"{final}: instance {instance.name} ({instance.cell}) has pins {pins}, "
                            f"not one net on A and one on X")
            continue
        ends[instance.name] = (nets.find(shape["A"][0]), nets.find(shape["X"][0]))

    # Grow the tree from the clock port, in whatever order the netlist lists its buffers
    tree = {nets.find(clock_port)}
    accepted = set()
    grown = True
    while grown:
        grown = False
        for name, (input_net, output_net) in ends.items():
            if name not in accepted and input_net in tree:
                accepted.add(name)
                tree.add(output_net)
                grown = True

    for instance in buffers:
        if instance.name not in ends:
            continue
        input_net, output_net = ends[instance.name]
        if instance.name not in accepted:
            problems.append(f"{final}: instance {instance.name} ({instance.cell}) buffers net {input_net}, "
                            f"which is neither clock port {clock_port} nor a clock buffer's output")
            continue

        members = nets.members(output_net)
        for bit in sorted(members & ports):
            problems.append(f"{final}: clock buffer {instance.name} ({instance.cell}) drives port {bit}")
        for bit in sorted(bit for bit in members if bit.startswith("1'b")):
            problems.append(f"{final}: clock buffer {instance.name} ({instance.cell}) drives a net tied to {bit}")

        sinks = [(load, pin) for load, pin in loads.get(output_net, []) if not (load is instance and pin == "X")]
        if not sinks:
            problems.append(f"{final}: clock buffer {instance.name} ({instance.cell}) drives nothing")
        for load, pin in sinks:
            register = pin == CLOCK_PIN and load.name in source
            branch = pin == "A" and load.name in accepted
            if not (register or branch):
                problems.append(f"{final}: clock buffer {instance.name} ({instance.cell}) drives pin {pin} "
                                f"of {load.name} ({load.cell}); it may drive only {CLOCK_PIN} pins of registers "
                                f"and other clock buffers")
    return problems


# AUDIT

def audit(final_verilog, source_verilog, clock_port="clk"):
    """Cells per kind in the final netlist: source cells kept under their names, and the additions the flow may make.

    source_verilog is a path or a list of paths; modules defined among them are flattened into their
    instances, as synthesis flattens the kit map. Raises BlockError naming each instance that is missing,
    re-mastered or not an allowed addition.
    """
    final_verilog = Path(final_verilog)
    if isinstance(source_verilog, (str, Path)):
        source_verilog = [source_verilog]
    source_verilog = [Path(path) for path in source_verilog]
    if not source_verilog:
        raise BlockError(f"{final_verilog}: no source netlist to hold it to")

    final_modules = read([final_verilog])
    module = flat_module(final_verilog, final_modules)
    source_modules = read(source_verilog)
    if module.name not in source_modules:
        raise BlockError(f"{final_verilog}: top module {module.name} is in none of "
                         f"{', '.join(str(path) for path in source_verilog)}")
    source = flatten(source_modules, module.name)
    if not source:
        raise BlockError(f"{source_modules[module.name].path}: module {module.name} holds no instance")
    if module.kinds.get(clock_port) != "input":
        raise BlockError(f"{final_verilog}: clock port {clock_port} is not an input of {module.name}")

    problems = []
    for name, instance in source.items():
        kept = module.instances.get(name)
        where = f"{instance.path.name}:{instance.line}"
        if kept is None:
            problems.append(f"{final_verilog}: source instance {name} ({instance.cell}, {where}) is missing")
        elif kept.cell != instance.cell:
            problems.append(f"{final_verilog}: source instance {name} ({instance.cell}, {where}) "
                            f"is a {kept.cell} at line {kept.line}")

    counts = {"source": Counter(instance.cell for instance in source.values())}
    counts.update({kind: Counter() for kind in ADDITIONS})
    buffers = []
    for name, instance in module.instances.items():
        if name in source:
            continue
        kind = next((kind for kind, pattern in ADDITIONS.items() if pattern.match(instance.cell)), None)
        if kind is None:
            problems.append(f"{final_verilog}: instance {name} ({instance.cell}, line {instance.line}) "
                            f"is not in the source and not a cell the flow may add")
            continue
        counts[kind][instance.cell] += 1
        if kind == "clock_buffer":
            buffers.append(instance)

    problems += clock_buffers(final_verilog, module, buffers, source, clock_port)
    if problems:
        raise BlockError("\n".join(problems))
    return {kind: dict(sorted(found.items())) for kind, found in counts.items()}
