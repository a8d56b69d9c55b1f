"""ngspice decks for one arc or for the leakage of one cell at one corner."""
from .logic import states

# The kit's own table axes
SLEWS_NS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS_PF = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]

# Thresholds as fractions of VDD
DELAY = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

START_NS = 0.02
SETTLED = 0.02  # largest distance from the rail at the end of a window, as a fraction of VDD

# Fields echoed for each input edge
EDGE_FIELDS = ("delay", "transition", "supply_charge", "ground_charge", "input_charge", "settled")
FIELDS = tuple(f"{edge}_{field}" for edge in ("rise", "fall") for field in EDGE_FIELDS)


def point(slew_ns, load_pf):
    """Ramp, settling time after the ramp and largest step for one table point, in ns.

    The settling time allows 8 ns/pF of output slew, more than the weakest cell at the slow corner needs,
    six times over; a window that is still too short fails the settled test instead of giving a figure.
    """
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW)
    output = 0.02 + 8.0 * load_pf
    settle = 0.2 + 6.0 * output
    step = min(max(min(ramp, output) / 20.0, 0.001), 0.05)
    return ramp, settle, step


def preamble(cell, corner, title):
    """Title, corner models, temperature, the cell's netlist and the supplies."""
    return [
        f"* {title}",
        *corner.models(),
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
        f'.include "{cell.netlist.name}"',
        f"vvdd vdd 0 {corner.vdd}",
        "vvss vss 0 0",
    ]


def header(cell, corner, title):
    return preamble(cell, corner, title) + [f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}"]


def numbers(name, values):
    # ngspice will not index a vector of one value, so a lone value is repeated; the loop never reads the copy.
    values = list(values) * 2 if len(values) == 1 else values
    return f"compose {name} values {' '.join(f'{value:.6e}' for value in values)}"


def edge_measures(pin, output, edge, sense, vdd, start, end):
    """measure lines for one input edge, the window running from start to end."""
    out_edge = edge if sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
    half = DELAY * vdd
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    first, second = (low, high) if out_edge == "rise" else (high, low)
    prefix = edge[0]
    return [
        f"meas tran {prefix}d trig v({pin}) val={half} {edge}=1 targ v({output}) val={half} {out_edge}=1",
        f"meas tran {prefix}t trig v({output}) val={first} {out_edge}=1 targ v({output}) val={second} {out_edge}=1",
        f"meas tran {prefix}q integ i(vvdd) from=$&{start} to=$&{end}",
        f"meas tran {prefix}g integ i(vvss) from=$&{start} to=$&{end}",
        f"meas tran {prefix}i integ i(v{pin}) from=$&{start} to=$&{end}",
        f"meas tran {prefix}v find v({output}) at=$&{end}",
    ], out_edge


def arc(cell, corner, pin, side, sense, slews=SLEWS_NS, loads=LOADS_PF):
    """One deck that sweeps the whole table for one input and one state of the others."""
    lower = pin.lower()
    output = cell.output.lower()
    side_text = " ".join(f"{name}={value}" for name, value in side.items()) or "no side inputs"
    lines = header(cell, corner, f"{cell.name} {pin} to {cell.output} at {corner.name}, {side_text}")
    for name, value in side.items():
        lines.append(f"v{name.lower()} {name.lower()} 0 {corner.vdd if value else 0}")
    lines += [
        f"v{lower} {lower} 0 pulse(0 {corner.vdd} 20p 10p 10p 1n 10u)",
        f"cload {output} 0 1f",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
    ]

    ramps, settles, steps, farads = [], [], [], []
    for slew in slews:
        for load in loads:
            ramp, settle, step = point(slew, load)
            ramps.append(ramp * 1e-9)
            settles.append(settle * 1e-9)
            steps.append(step * 1e-9)
            farads.append(load * 1e-12)
    lines += [numbers("ramps", ramps), numbers("settles", settles), numbers("steps", steps), numbers("loads", farads)]

    rise, out_rise = edge_measures(lower, output, "rise", sense, corner.vdd, "t0", "t1")
    fall, out_fall = edge_measures(lower, output, "fall", sense, corner.vdd, "t1", "t2")
    values = " ".join(f"$&{prefix}{field}" for prefix in "rf" for field in "dtqgiv")
    lines += [
        "let k = 0",
        f"while k < {len(ramps)}",
        "let ramp = ramps[k]",
        "let settle = settles[k]",
        "let step = steps[k]",
        "let load = loads[k]",
        f"let t0 = {START_NS}n",
        "let t1 = t0 + ramp + settle",
        "let t2 = t1 + ramp + settle",
        "let period = 2 * t2",
        "let stop = t2 + 10 * step",
        f"alter @v{lower}[pulse] = [ 0 {corner.vdd} $&t0 $&ramp $&ramp $&settle $&period ]",
        "alter cload $&load",
        "tran $&step $&stop 0 $&step",
        *rise,
        *fall,
        f'echo "stave $&k {values}"',
        "destroy all",
        "let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", {"rise": out_rise, "fall": out_fall}


def leakage(cell, corner):
    """One deck that settles every input state in turn and reads the current of every source.

    An input held at VDD feeds the gate leakage of its devices, so its source counts as a supply too.
    """
    lines = header(cell, corner, f"{cell.name} leakage at {corner.name}")
    for name in cell.inputs:
        lines.append(f"v{name.lower()} {name.lower()} 0 0")
    every = list(states(cell.inputs))
    lines += [".control", "set num_threads=1", "set numdgt=10"]
    for name in cell.inputs:
        lines.append(numbers(f"s_{name.lower()}", [corner.vdd * state[name] for state in every]))
    lines += ["let k = 0", f"while k < {len(every)}"]
    for name in cell.inputs:
        lines += [f"let level = s_{name.lower()}[k]", f"alter @v{name.lower()}[dc] = $&level"]
    lines += [
        "op",
        "let supply = i(vvdd)",
        *[f"let input_{name.lower()} = i(v{name.lower()})" for name in cell.inputs],
        'echo "stave $&k $&supply ' + " ".join(f"$&input_{name.lower()}" for name in cell.inputs) + '"',
        "destroy all",
        "let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", every
