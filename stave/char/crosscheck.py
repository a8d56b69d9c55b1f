"""Second simulations of the kit's figures in the comparison report and of FO4, one point for each kind."""
import argparse
import itertools
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import deck, figures, run, tables
from .cells import corners, make_cell, subckt_ports
from .logic import Function
from .run import CharError

# signoff's arcs re-simulates our own cells, so only the kit's side and FO4 are simulated again here.
INVERTER = "sg13g2_inv_1"
FLOP = "sg13g2_dfrbpq_1"

# ngspice's default Newton tolerances; neither the decks nor the kit's .spiceinit change them
RELTOL = 1e-3
ABSTOL_A = 1e-12

# POINTS
# Each lies on the grid of the kit cell's tables, where no interpolation stands between the tables and a deck,
# and where the two edges of every figure that the report gives per edge lie more than twice the tolerance apart.
POINT_SLEW_NS = 0.0186
POINT_LOAD_PF = 0.0234
CLOCK_Q_SLEW_NS = 0.0186
CLOCK_Q_LOAD_PF = 0.001
ENERGY_SLEW_NS = 0.0186
ENERGY_LOAD_PF = 0.001
# At a fast CLK the setup and hold of D rising and falling lie within 3 ps of each other; at a slow one 57 ps apart.
CONSTRAINT_DATA_SLEW_NS = 0.0966
CONSTRAINT_CLOCK_SLEW_NS = 0.0186
PULSE_SLEW_NS = 0.0186

FINE_STEP_NS = 0.0001

# Scale and unit in which a row's figures are shown
SHOWN = {"ns": (1e3, "ps"), "pF": (1e3, "fF"), "pJ": (1e3, "fJ"), "pW": (1.0, "pW")}


@dataclass
class Row:
    cell: str
    corner: str
    figure: str
    unit: str
    table: float
    tolerance: float  # on either side of the table, in unit; a bracket takes twice below and once above
    simulated: float | None = None
    missed: float | None = None  # bracket: the lead or width run below the table, which must fail
    taken: float | None = None  # bracket: the one run above it, which must work
    failure: str | None = None

    @property
    def difference(self):
        return None if self.simulated is None else self.simulated - self.table


# COMPARISON
def compare(row):
    """The row with failure set when the second simulation lies outside its tolerance of the tables."""
    name = f"{row.cell} {row.corner} {row.figure}"
    if not all(math.isfinite(value) for value in (row.table, row.tolerance, row.simulated)) or row.tolerance <= 0:
        row.failure = f"{name}: tables {row.table}, second simulation {row.simulated}, tolerance {row.tolerance}"
    elif not abs(row.simulated - row.table) <= row.tolerance:
        row.failure = (f"{name}: tables give {row.table:.6g} {row.unit}, second simulation {row.simulated:.6g}, "
                       f"{row.simulated - row.table:+.4g} against ±{row.tolerance:.4g}")
    return row


def edges_apart(name, first, second, tolerance):
    """ValueError unless the two edges of a figure lie far enough apart that an exchange falls outside the tolerance."""
    if not abs(first - second) > 2 * tolerance:
        raise ValueError(f"{name}: {first:.6g} and {second:.6g} lie within twice the ±{tolerance:.4g} tolerance, "
                         "so this point cannot tell exchanged edges")


def on_grid(name, value, axis, what):
    if value not in axis:
        raise ValueError(f"{name}: the {what} {value} is not on the tables' axis {axis}")


def corner_of(data):
    for corner in corners():
        if corner.name == data.corner["name"]:
            if vars(corner) != data.corner:
                raise ValueError(f"{data.name}: tables made at {data.corner}, the limits now say {vars(corner)}")
            return corner
    raise ValueError(f"{data.name}: no corner {data.corner['name']} in the limits")


# INTERPOLATION ERROR
def nearest_three(axis, value):
    """Indices of the three consecutive grid points around value; the third is the nearer outer neighbour."""
    if len(axis) < 3:
        raise ValueError(f"an axis of {len(axis)} points has no curvature to estimate")
    lower, upper, _ = figures.bracket(axis, value, "value")
    if lower == 0:
        return [0, 1, 2]
    if upper == len(axis) - 1:
        return [upper - 2, upper - 1, upper]
    before, after = value - axis[lower - 1], axis[upper + 1] - value
    return [lower - 1, lower, upper] if before <= after else [lower, upper, upper + 1]


def quadratic(xs, ys, x):
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        weight = 1.0
        for j, xj in enumerate(xs):
            if j != i:
                weight *= (x - xj) / (xi - xj)
        total += weight * yi
    return total


def interpolation_error(table, slews, loads, slew, load):
    """Bilinear reading less the quadratic through the nearest three points of each axis, as an estimate of
    what bilinear interpolation leaves out at that point."""
    rows, columns = nearest_three(slews, slew), nearest_three(loads, load)
    along = [quadratic([loads[c] for c in columns], [table[r][c] for c in columns], load) for r in rows]
    curved = quadratic([slews[r] for r in rows], along, slew)
    return abs(curved - figures.interpolate(table, slews, loads, slew, load))


def step_at(slews, loads, slew, load):
    """The characteriser's largest time step at the grid points around a reading, in ns."""
    rows = figures.bracket(slews, slew, "input slew")[:2]
    columns = figures.bracket(loads, load, "load")[:2]
    return max(deck.point(slews[r], loads[c])[2] for r in rows for c in columns)


# FO4 CHAIN
SHAPING = 2
LOADED = 6
MEASURED = SHAPING + 4
FANOUT = 4
RAMP_NS = 0.05
START_NS = 0.1
WIDTH_NS = 1.5
STEP_NS = 0.002


def stage(cell, name, node_in, node_out):
    nodes = {cell.inputs[0]: node_in, cell.output: node_out, "VDD": "vdd", "VSS": "vss"}
    return f"{name} {' '.join(nodes[port] for port in cell.ports)} {cell.name}"


def chain(cell, corner):
    """Deck of a ramp into a chain of the cell; echoes the rise and fall delays of stage MEASURED."""
    lines = deck.preamble(cell, corner, f"{cell.name} FO4 chain at {corner.name}")
    lines += [
        f"vin n0 0 pulse(0 {corner.vdd} {START_NS}n {RAMP_NS}n {RAMP_NS}n {WIDTH_NS}n {4 * WIDTH_NS}n)",
    ]

    # Shaping and loaded stages
    # Each side copy drives four copies of its own. Left open, its output swings early and fast and puts the
    # whole Miller charge of its input on the stage being measured, which made the FO4 fall 13 to 19 % slow.
    last = SHAPING + LOADED
    for k in range(1, last + 1):
        lines.append(stage(cell, f"xs{k}", f"n{k - 1}", f"n{k}"))
        if k <= SHAPING:
            continue
        for j in range(FANOUT if k == last else FANOUT - 1):
            lines.append(stage(cell, f"xl{k}_{j}", f"n{k}", f"l{k}_{j}"))
            for m in range(FANOUT):
                lines.append(stage(cell, f"xm{k}_{j}_{m}", f"l{k}_{j}", f"m{k}_{j}_{m}"))

    half = deck.DELAY * corner.vdd
    node_in, node_out = f"n{MEASURED - 1}", f"n{MEASURED}"
    stop = START_NS + 2 * (RAMP_NS + WIDTH_NS)
    lines += [
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"tran {STEP_NS}n {stop}n 0 {STEP_NS}n",
        f"meas tran rd trig v({node_in}) val={half} fall=1 targ v({node_out}) val={half} rise=1",
        f"meas tran fd trig v({node_in}) val={half} rise=1 targ v({node_out}) val={half} fall=1",
        'echo "stave 0 $&rd $&fd"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_chain(log, where):
    """(rise delay, fall delay) in ns from a chain run's log."""
    rows = run.result_lines(log, 1, where)
    rise, fall = run.numbers(rows[0], 2, where)
    if rise <= 0 or fall <= 0:
        raise CharError(*where, f"stage delays {rise:.4g} s and {fall:.4g} s are not both positive")
    return rise * 1e9, fall * 1e9


def fo4_chain(cell, corner, folder):
    where = (cell.name, corner.name, "FO4 chain")
    folder = run.prepare(cell, folder, chain(cell, corner))
    return parse_chain(run.simulated(folder, where), where)


def fo4_expected(data, pin):
    """(mean FO4 stage delay, its tolerance) in ns from the tables.

    Each delay that the fixed point reads lies within one largest step of the characteriser at the grid points
    around it, as the delays of the point deck do, and bilinear reading adds its own error, estimated from the
    curvature of the table there. The chain measures within one of its own steps.
    """
    arc = data.arc(pin)
    grid = (data.slews_ns, data.loads_pf)
    load = 4 * figures.pin_capacitance(data, pin, grid)
    reads = {}

    def timing(name, slew):
        reads[name] = slew
        return figures.at(data, arc, name, slew, load)

    rise, fall = figures.settled_stage(timing, arc.sense, data.slews_ns[0])
    margins = []
    for name in ("cell_rise", "cell_fall"):
        slew = reads[name]
        margins.append(step_at(data.slews_ns, data.loads_pf, slew, load)
                       + interpolation_error(getattr(arc, name), data.slews_ns, data.loads_pf, slew, load))
    return (rise + fall) / 2, sum(margins) / 2 + STEP_NS


# POINT DECK
def single_arc(cell):
    arcs = cell.arcs()
    if len(arcs) != 1 or arcs[0][2] != "negative_unate":
        raise ValueError(f"{cell.name}: the second simulations need an inverter, found arcs {arcs}")
    return arcs[0]


POINT_START_NS = 0.1


def point_deck(cell, corner, slew, load, step):
    """An input rise and fall at one table point, each in a window as long as the characteriser's.

    Delays and slews are taken on the whole edges; input charge per window, and the supply charge over both.
    """
    pin, output = cell.inputs[0].lower(), cell.output.lower()
    vdd = corner.vdd
    ramp, settle, _ = deck.point(slew, load)
    start = POINT_START_NS
    middle, end = start + ramp + settle, start + 2 * (ramp + settle)
    half, low, high = deck.DELAY * vdd, deck.SLEW_LOW * vdd, deck.SLEW_HIGH * vdd
    lines = deck.preamble(cell, corner, f"{cell.name} at {slew} ns and {load} pF, {corner.name}")
    lines += [
        f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}",
        f"v{pin} {pin} 0 pwl(0 0 {start}n 0 {start + ramp}n {vdd} {middle}n {vdd} {middle + ramp}n 0)",
        f"cload {output} 0 {load}p",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"tran {step}n {end}n 0 {step}n",
        f"meas tran rd trig v({pin}) val={half} fall=1 targ v({output}) val={half} rise=1",
        f"meas tran fd trig v({pin}) val={half} rise=1 targ v({output}) val={half} fall=1",
        f"meas tran rt trig v({output}) val={low} rise=1 targ v({output}) val={high} rise=1",
        f"meas tran ft trig v({output}) val={high} fall=1 targ v({output}) val={low} fall=1",
        f"meas tran qa integ i(v{pin}) from={start}n to={middle}n",
        f"meas tran qb integ i(v{pin}) from={middle}n to={end}n",
        f"meas tran qs integ i(vvdd) from={start}n to={end}n",
        f"meas tran vm find v({output}) at={middle}n",
        f"meas tran ve find v({output}) at={end}n",
        'echo "stave 0 $&rd $&fd $&rt $&ft $&qa $&qb $&qs $&vm $&ve"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_point(log, where, vdd, load):
    """Figures of a point run: delays and slews in ns, input capacitance in pF and switching energy in pJ.

    The energy is what VDD gives over the rise and fall less the CV2 of the load, the supply's own account of the
    cycle, where the characteriser splits each edge between VDD and VSS.
    """
    rd, fd, rt, ft, qa, qb, qs, middle, end = run.numbers(run.result_lines(log, 1, where)[0], 9, where)
    if abs(middle) > deck.SETTLED * vdd or abs(end - vdd) > deck.SETTLED * vdd:
        raise CharError(*where, f"output at {middle:.4g} V and {end:.4g} V, not settled at the window ends")
    if min(rd, fd, rt, ft) <= 0:
        raise CharError(*where, "a delay or slew is not positive")
    return {
        "cell_rise": rd * 1e9, "cell_fall": fd * 1e9, "rise_transition": rt * 1e9, "fall_transition": ft * 1e9,
        "input_capacitance": (abs(qa) + abs(qb)) / 2 / vdd * 1e12,
        "switching_energy": -vdd * qs * 1e12 - load * vdd * vdd,
    }


def point_run(cell, corner, step, folder):
    where = (cell.name, corner.name, f"point at {POINT_SLEW_NS} ns and {POINT_LOAD_PF} pF, step {step} ns")
    folder = run.prepare(cell, folder, point_deck(cell, corner, POINT_SLEW_NS, POINT_LOAD_PF, step))
    return parse_point(run.simulated(folder, where), where, corner.vdd, POINT_LOAD_PF)


# LEAKAGE
def leakage_deck(cell, corner):
    """A DC sweep of the input from 0 to VDD in one step, the characteriser's two states in one analysis."""
    pin = cell.inputs[0].lower()
    lines = deck.preamble(cell, corner, f"{cell.name} leakage by DC sweep at {corner.name}")
    lines += [
        f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}",
        f"v{pin} {pin} 0 0",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"dc v{pin} 0 {corner.vdd} {corner.vdd}",
        "let supply_low = vvdd#branch[0]",
        "let supply_high = vvdd#branch[1]",
        f"let input_high = v{pin}#branch[1]",
        'echo "stave 0 $&supply_low $&supply_high $&input_high"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_leakage(log, where, vdd):
    """{input level: (leakage in pW, tolerance in pW)}; each current is held to RELTOL of itself plus ABSTOL."""
    supply_low, supply_high, input_high = run.numbers(run.result_lines(log, 1, where)[0], 3, where)
    found = {}
    for level, currents in ((0, [supply_low]), (1, [supply_high, input_high])):
        power = -sum(currents) * vdd * 1e12
        if not power > 0:
            raise CharError(*where, f"leakage with the input at {level} is {power:.4g} pW, not a supply draw")
        found[level] = power, sum(RELTOL * abs(current) + ABSTOL_A for current in currents) * vdd * 1e12
    return found


def leakage_run(cell, corner, folder):
    where = (cell.name, corner.name, "leakage")
    folder = run.prepare(cell, folder, leakage_deck(cell, corner))
    return parse_leakage(run.simulated(folder, where), where, corner.vdd)


# INVERTER
def inverter_rows(data, fine, coarse, leakage, chain_delays):
    """Rows of the inverter's kinds from its tables and the second simulations, unjudged.

    fine and coarse are point runs at FINE_STEP_NS and at the characteriser's step, leakage maps the input level
    to (pW, tolerance) and chain_delays is the chain's (rise, fall).
    """
    corner = data.corner["name"]
    pin = data.inputs[0]
    arc = data.arc(pin)
    for value, axis, what in ((POINT_SLEW_NS, data.slews_ns, "input slew"), (POINT_LOAD_PF, data.loads_pf, "load")):
        on_grid(data.name, value, axis, what)
    row, column = data.slews_ns.index(POINT_SLEW_NS), data.loads_pf.index(POINT_LOAD_PF)

    def row_of(figure, unit, table, simulated, tolerance):
        return Row(data.name, corner, figure, unit, table, tolerance, simulated)

    # Delay and slew: the output crossing of each deck lies within one of its steps, the input's on a straight ramp
    step = deck.point(POINT_SLEW_NS, POINT_LOAD_PF)[2] + FINE_STEP_NS
    rows = []
    for figure, tolerance in (("cell", step), ("transition", 2 * step)):
        names = ("cell_rise", "cell_fall") if figure == "cell" else ("rise_transition", "fall_transition")
        values = [getattr(arc, name)[row][column] for name in names]
        edges_apart(f"{data.name} {corner} {figure}", *values, tolerance)
        rows += [row_of(name, "ns", value, fine[name], tolerance) for name, value in zip(names, values)]

    # Charge figures: trapezoidal steps conserve a capacitor's charge whatever their length, so only the crowbar
    # current depends on the step. The coarse run repeats the characteriser's step, and the two decks' Newton
    # tolerance adds RELTOL each.
    capacitance = figures.pin_capacitance(data, pin, ([POINT_SLEW_NS], [POINT_LOAD_PF]))
    energy = arc.rise_power[row][column] + arc.fall_power[row][column]
    for name, table in (("input_capacitance", capacitance), ("switching_energy", energy)):
        unit = "pF" if name == "input_capacitance" else "pJ"
        tolerance = abs(coarse[name] - fine[name]) + 2 * RELTOL * abs(fine[name])
        rows.append(row_of(name, unit, table, fine[name], tolerance))

    # Leakage of each input state, the characteriser's operating point against a DC sweep
    by_level = {state[pin]: power for state, power in data.leakage}
    if sorted(by_level) != [0, 1] or sorted(leakage) != [0, 1]:
        raise ValueError(f"{data.name} {corner}: leakage states {sorted(by_level)} and {sorted(leakage)}, not 0 and 1")
    for level in (0, 1):
        power, tolerance = leakage[level]
        rows.append(row_of(f"leakage_{pin}{level}", "pW", by_level[level], power, 2 * tolerance))

    # FO4, the mean of rise and fall as the report gives it
    table, tolerance = fo4_expected(data, pin)
    rows.append(row_of("fo4", "ns", table, sum(chain_delays) / 2, tolerance))
    return rows


def check_inverter(data, netlist, out):
    corner = corner_of(data)
    cell = make_cell(data.name, netlist, data.output, data.inputs, Function(data.function), data.area_um2, data.kit)
    single_arc(cell)
    out = Path(out)
    fine = point_run(cell, corner, FINE_STEP_NS, out / "point_fine")
    coarse = point_run(cell, corner, deck.point(POINT_SLEW_NS, POINT_LOAD_PF)[2], out / "point_coarse")
    leakage = leakage_run(cell, corner, out / "leakage")
    chain_delays = fo4_chain(cell, corner, out / "fo4")
    return [compare(row) for row in inverter_rows(data, fine, coarse, leakage, chain_delays)]


# FLIP-FLOP DECKS
# Each deck starts with a CLK rise that loads D's first level, so that Q is known before the edge that counts.
FIRST_EDGE_NS = 0.5
HIGH_NS = 3.0
LOW_NS = 3.0
# ngspice stopped with "timestep too small" at a PWL corner or a stop time that lay on a whole number of steps, so
# every corner is moved to the middle between two steps and the runs go on past the last measure by such a tail.
FLOP_STEP_NS = 0.001
TAIL_NS = 0.0505
RAIL = 0.1  # Q counts as at a rail within this fraction of VDD


@dataclass
class Flop:
    name: str
    netlist: Path
    nodes: list  # deck node of each subcircuit port, in port order


def flop_of(data, netlist):
    """The flip-flop of a CellData on its netlist, the held pins tied to a rail."""
    sequential = data.sequential
    nodes = {sequential.clock: "clk", sequential.data: "d", data.output: "q", "VDD": "vdd", "VSS": "vss"}
    nodes.update({pin: "vdd" if level else "vss" for pin, level in sequential.held.items()})
    ports = subckt_ports(netlist, data.name)
    if sorted(ports) != sorted(nodes):
        raise ValueError(f"{data.name}: netlist ports {ports} are not {sorted(nodes)}")
    return Flop(data.name, Path(netlist), [nodes[port] for port in ports])


def off_grid(time):
    return (math.floor(time / FLOP_STEP_NS) + 0.5) * FLOP_STEP_NS


def source(name, vdd, first, edges):
    """PWL source from level first (0 or 1) with a straight ramp at each (start, length) in ns.

    Each ramp starts half a step off the step grid and lasts a whole number of steps.
    """
    points, level = [(0.0, first)], first
    for start, ramp in edges:
        start = off_grid(start)
        if not start > points[-1][0]:
            raise ValueError(f"{name}: the edge at {start:.6f} ns begins before the one ahead of it has ended")
        points += [(start, level), (start + max(round(ramp / FLOP_STEP_NS), 1) * FLOP_STEP_NS, 1 - level)]
        level = 1 - level
    return f"v{name} {name} 0 pwl({' '.join(f'{time:.6f}n {vdd * value:g}' for time, value in points)})"


def ramps(name, vdd, first, edges, ramp):
    """source() with ramps of one length centred on the edge times."""
    return source(name, vdd, first, [(time - ramp / 2, ramp) for time in edges])


def flop_deck(flop, corner, title, clock, data, load_pf, stop, measures, step=FLOP_STEP_NS):
    """clock and data are the lines of their PWL sources. A measure that may fail reads -1."""
    names = " ".join(f"$&{line.split()[2]}" for line in measures)
    measures = [line for measure in measures for line in (f"let {measure.split()[2]} = -1", measure)]
    lines = [
        f"* {title}",
        *corner.models(),
        f".temp {corner.temp}",
        f'.include "{flop.netlist.name}"',
        f"vvdd vdd 0 {corner.vdd}",
        "vvss vss 0 0",
        f"xdut {' '.join(flop.nodes)} {flop.name}",
        clock,
        data,
        f"cq q 0 {load_pf}p",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"tran {step}n {stop + TAIL_NS}n 0 {step}n",
        *measures,
        f'echo "stave 0 {names}"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ramp_of(slew_ns):
    return slew_ns / (deck.SLEW_HIGH - deck.SLEW_LOW)


def at_rail(value, level, vdd, share=RAIL):
    return abs(value - level * vdd) <= share * vdd


def clock_q_deck(flop, corner, slew, load):
    """Three CLK rises: the first loads D low, the second takes Q high and the third takes it low again."""
    period = HIGH_NS + LOW_NS
    second, third = FIRST_EDGE_NS + period, FIRST_EDGE_NS + 2 * period
    clock = [FIRST_EDGE_NS, FIRST_EDGE_NS + HIGH_NS, second, second + HIGH_NS, third]
    half = deck.DELAY * corner.vdd
    rise_from, fall_from = second - LOW_NS / 2, third - LOW_NS / 2
    measures = [
        f"meas tran qr trig v(clk) val={half} rise=1 td={rise_from}n targ v(q) val={half} rise=1 td={rise_from}n",
        f"meas tran qf trig v(clk) val={half} rise=1 td={fall_from}n targ v(q) val={half} fall=1 td={fall_from}n",
        f"meas tran low find v(q) at={second - LOW_NS / 4}n",
        f"meas tran high find v(q) at={third - LOW_NS / 4}n",
        f"meas tran last find v(q) at={third + HIGH_NS}n",
    ]
    return flop_deck(flop, corner, f"{flop.name} clock to Q at {corner.name}, {slew} ns and {load} pF",
                     ramps("clk", corner.vdd, 0, clock, ramp_of(slew)),
                     ramps("d", corner.vdd, 0, [rise_from, fall_from], ramp_of(slew)), load, third + HIGH_NS, measures)


def parse_clock_q(log, where, vdd):
    """(rise, fall) clock to Q in ns from a clock_q_deck run; CharError unless Q went low, high and low again."""
    rise, fall, low, high, last = run.numbers(run.result_lines(log, 1, where)[0], 5, where)
    levels = ((low, 0, "before the second edge"), (high, 1, "before the third edge"), (last, 0, "at the end"))
    for value, level, when in levels:
        if not at_rail(value, level, vdd):
            raise CharError(*where, f"Q is at {value:.4g} V {when}, not at {level * vdd:g} V")
    if rise <= 0 or fall <= 0:
        raise CharError(*where, f"clock to Q {rise:.4g} s and {fall:.4g} s are not both positive")
    return rise * 1e9, fall * 1e9


def clock_q(flop, corner, folder):
    where = (flop.name, corner.name, f"clock to Q at {CLOCK_Q_SLEW_NS} ns, {CLOCK_Q_LOAD_PF} pF")
    folder = run.prepare(flop, folder, clock_q_deck(flop, corner, CLOCK_Q_SLEW_NS, CLOCK_Q_LOAD_PF))
    return parse_clock_q(run.simulated(folder, where), where, corner.vdd)


# Counted CLK edges of the energy deck as (name, Q at the end), in order. A held rise is followed at once by a fall
# and a switching rise comes a quiet lead after D has moved, as the characteriser lays its quiet and clock runs out.
ENERGY_WINDOWS = (("held_rise", 0), ("fall", 0), ("switching_rise", 1), ("held_rise", 1), ("fall", 1),
                  ("switching_rise", 0))


def energy_deck(flop, corner, step):
    """CLK edges that leave Q low, take it high, leave it high and take it low, each with its supply charges
    integrated over a window as long as the characteriser's."""
    ramp, fast, lead = ramp_of(ENERGY_SLEW_NS), deck.FAST_NS, deck.SETTLE_NS
    length = sum(deck.point(ENERGY_SLEW_NS, ENERGY_LOAD_PF)[:2])

    # Store 0, then the counted edges with D and the fast clock fall between them
    clock, data, windows = [(0.2, fast), (0.7, fast)], [], []
    time = 0.7 + fast + lead
    for index, (name, _) in enumerate(ENERGY_WINDOWS):
        if name == "switching_rise":
            data.append((time, fast))
            time += fast + lead
        clock.append((time, ramp))
        windows.append(off_grid(time))
        time += length
        if name == "switching_rise" and index < len(ENERGY_WINDOWS) - 1:
            clock.append((time, fast))
            time += fast + lead

    measures = []
    for index, start in enumerate(windows):
        measures += [f"meas tran s{index} integ i(vvdd) from={start}n to={start + length}n",
                     f"meas tran g{index} integ i(vvss) from={start}n to={start + length}n",
                     f"meas tran v{index} find v(q) at={start + length}n"]
    return flop_deck(flop, corner, f"{flop.name} energy per clock edge at {corner.name}, step {step} ns",
                     source("clk", corner.vdd, 0, clock), source("d", corner.vdd, 0, data), ENERGY_LOAD_PF, time,
                     measures, step)


def parse_energy(log, where, vdd):
    """Energy per clock edge in pJ, formed from the windows of an energy_deck run as the report forms it."""
    values = run.numbers(run.result_lines(log, 1, where)[0], 3 * len(ENERGY_WINDOWS), where)
    found = {}
    for index, (name, stored) in enumerate(ENERGY_WINDOWS):
        supply, ground, level = values[3 * index:3 * index + 3]
        if not at_rail(level, stored, vdd, deck.SETTLED):
            raise CharError(*where, f"Q at {level:.4g} V at the end of window {index}, not settled at "
                                    f"{stored * vdd:g} V")
        load = ENERGY_LOAD_PF if name == "switching_rise" else 0.0
        found.setdefault(name, []).append(vdd * (ground - supply) * 1e12 / 2 - load * vdd * vdd / 2)
    switching = sum(found["switching_rise"]) / 2
    return (switching + max(found["held_rise"]) + 2 * max(found["fall"])) / 4


def energy_run(flop, corner, step, folder):
    where = (flop.name, corner.name, f"energy per clock edge, step {step} ns")
    folder = run.prepare(flop, folder, energy_deck(flop, corner, step))
    return parse_energy(run.simulated(folder, where), where, corner.vdd)


# CONSTRAINTS
# A trial is judged by the characteriser's own criterion, Q within deck.CAPTURED of VDD of the level expected a
# fixed time after the edge and, for a setup or hold, a clock to Q at most deck.PUSH_OUT longer than that of a
# settled trial at the characteriser's settled offset, so that the two boundaries differ only by the steps of the
# searches.
@dataclass(frozen=True)
class Trial:
    kind: str  # setup, hold or pulse
    edge: str  # the D edge of a setup or hold, or the pulse level, high or low
    data_slew: float
    clock_slew: float

    def ramp_lengths(self):
        clock = ramp_of(self.clock_slew)
        return clock, ramp_of(self.data_slew) if self.kind != "pulse" else deck.FAST_NS

    def bisection_step(self):
        """The characteriser's last bisection step at this point, in ns."""
        low, high = deck.bracket(self.kind, *self.ramp_lengths())
        return (high - low) / 2 ** deck.bisections(self.kind, *self.ramp_lengths())

    def settle_offset(self):
        """The characteriser's offset of the settled trial at this point, in ns; None for a pulse."""
        return deck.search(self.kind, *self.ramp_lengths())[2]

    def judged_after(self, value):
        """Time from the counted clock edge to the check of Q in a trial at value ns, as the characteriser sets it,
        in ns."""
        if self.kind == "pulse":
            high = deck.search(self.kind, *self.ramp_lengths())[1]
            edge, check, _, _ = deck.pulse_times(self.ramp_lengths()[0], high)
        else:
            edge, check, _, _ = deck.trial_times(self.kind, *self.ramp_lengths(), value)
        return check - edge


def trial_deck(flop, corner, trial, value, data):
    """One trial at lead, lag or width value ns; data is the level that a pulse trial stores."""
    clock_ramp, data_ramp = trial.ramp_lengths()
    counted = FIRST_EDGE_NS + HIGH_NS + LOW_NS
    check = counted + trial.judged_after(value)
    if trial.kind == "setup":
        old = 0 if trial.edge == "rise" else 1
        before, expect = old, 1 - old
        clock = (0, [FIRST_EDGE_NS, FIRST_EDGE_NS + HIGH_NS, counted], clock_ramp)
        d = (old, [counted - value], data_ramp)
    elif trial.kind == "hold":
        old = 0 if trial.edge == "rise" else 1
        before, expect = 1 - old, old
        clock = (0, [FIRST_EDGE_NS, FIRST_EDGE_NS + HIGH_NS, counted], clock_ramp)
        d = (1 - old, [FIRST_EDGE_NS + HIGH_NS / 2, counted + value], data_ramp)
    elif trial.edge == "high":
        before, expect = 1 - data, data
        clock = (0, [FIRST_EDGE_NS, FIRST_EDGE_NS + HIGH_NS, counted, counted + value], clock_ramp)
        d = (1 - data, [FIRST_EDGE_NS + HIGH_NS + LOW_NS / 2], data_ramp)
    else:
        before, expect = 1 - data, data
        clock = (0, [FIRST_EDGE_NS, counted, counted + value], clock_ramp)
        d = (1 - data, [FIRST_EDGE_NS + HIGH_NS / 2], data_ramp)
    half = deck.DELAY * corner.vdd
    since = counted - clock_ramp / 2
    measures = [f"meas tran before find v(q) at={counted - LOW_NS / 2}n",
                f"meas tran after find v(q) at={check}n",
                f"meas tran delay trig v(clk) val={half} rise=1 td={since}n targ v(q) val={half} "
                f"{'rise' if expect else 'fall'}=1 td={since}n"]
    title = f"{flop.name} {trial.kind} {trial.edge} at {value * 1e3:.2f} ps, {corner.name}"
    text = flop_deck(flop, corner, title, ramps("clk", corner.vdd, *clock), ramps("d", corner.vdd, *d),
                     deck.QUIET_LOAD_PF, check, measures)
    return text, before, expect


def parse_trial(log, where, vdd, before, expect):
    """Clock to Q in ns when Q took the level expected, else None; CharError if it did not start at the level
    before. A pulse trial's delay is not judged, so a capture without a crossing reads 0."""
    start, end, delay = run.numbers(run.result_lines(log, 1, where)[0], 3, where)
    if not at_rail(start, before, vdd, deck.CAPTURED):
        raise CharError(*where, f"Q is at {start:.4g} V before the edge, not at {before * vdd:g} V")
    if not at_rail(end, expect, vdd, deck.CAPTURED):
        return None
    return max(delay * 1e9, 0.0)


def run_trial(flop, corner, trial, value, data, folder):
    where = (flop.name, corner.name, f"{trial.kind} {trial.edge} at {value * 1e3:.2f} ps, data {data}")
    text, before, expect = trial_deck(flop, corner, trial, value, data)
    folder = run.prepare(flop, folder, text)
    return parse_trial(run.simulated(folder, where), where, corner.vdd, before, expect)


def judge(delay, settled):
    """Whether a trial that took clock to Q delay (None: no capture) works against the settled clock to Q, both in ns;
    settled None judges by capture alone."""
    if delay is None:
        return False
    return settled is None or 0 < delay <= (1 + deck.PUSH_OUT) * settled


def bracket_row(row, step, works):
    """Judge a constraint by two trials: it must work one bisection step and one time step above the table, and
    fail two bisection steps and one time step below it.

    The characteriser keeps the last value that worked, so its boundary lies within one bisection step below the
    table; one more such step is left for the time steps of the two decks. works(value) runs a trial.
    """
    row.taken = row.table + step + FLOP_STEP_NS
    row.missed = row.table - 2 * step - FLOP_STEP_NS
    took, missed = works(row.taken), not works(row.missed)
    if not (took and missed):
        found = [] if took else [f"failed at {row.taken * 1e3:.2f} ps"]
        found += [] if missed else [f"worked at {row.missed * 1e3:.2f} ps"]
        row.failure = (f"{row.cell} {row.corner} {row.figure}: tables give {row.table * 1e3:.2f} ps, the second "
                       f"simulation {' and '.join(found)}")
    return row


def constraint_table(data, trial):
    sequential = data.sequential
    if trial.kind == "pulse":
        return figures.pulse_width(data, trial.edge, trial.clock_slew)
    return figures.constraint(getattr(sequential, trial.kind)[trial.edge], sequential.constraint_slews_ns,
                              trial.data_slew, trial.clock_slew)


def flop_trials():
    found = [Trial(kind, edge, CONSTRAINT_DATA_SLEW_NS, CONSTRAINT_CLOCK_SLEW_NS)
             for kind in ("setup", "hold") for edge in ("rise", "fall")]
    return found + [Trial("pulse", level, deck.FAST_NS, PULSE_SLEW_NS) for level in ("high", "low")]


def flop_rows(data, clock_delays, energy_fine, energy_coarse, works):
    """Rows of the flip-flop's kinds from its tables and the second simulations, judged.

    clock_delays is the clock-to-Q (rise, fall) of a clock_q_deck run, energy_fine and energy_coarse the energy per
    clock edge at FLOP_STEP_NS and at the quiet deck's 20 ps step, and works(trial, value, data) runs one trial.
    """
    corner = data.corner["name"]
    sequential = data.sequential
    arc = data.arc(sequential.clock)
    on_grid(data.name, CLOCK_Q_SLEW_NS, data.slews_ns, "CLK slew")
    on_grid(data.name, CLOCK_Q_LOAD_PF, data.loads_pf, "load")
    for slew in (CONSTRAINT_DATA_SLEW_NS, CONSTRAINT_CLOCK_SLEW_NS, PULSE_SLEW_NS):
        on_grid(data.name, slew, sequential.constraint_slews_ns, "constraint slew")

    # Clock to Q: the characteriser's step at Q's load and the deck's own bound each output crossing
    tolerance = deck.output_step(CLOCK_Q_LOAD_PF) + FLOP_STEP_NS
    values = [figures.at(data, arc, f"cell_{edge}", CLOCK_Q_SLEW_NS, CLOCK_Q_LOAD_PF) for edge in ("rise", "fall")]
    edges_apart(f"{data.name} {corner} clock to Q", *values, tolerance)
    rows = [compare(Row(data.name, corner, f"clock_q_{edge}", "ns", value, tolerance, simulated))
            for edge, value, simulated in zip(("rise", "fall"), values, clock_delays)]

    # Energy per clock edge, tolerance as the inverter's charge figures
    table = figures.clock_edge_energy(data, ENERGY_SLEW_NS, ENERGY_LOAD_PF)
    tolerance = abs(energy_coarse - energy_fine) + 2 * RELTOL * abs(energy_fine)
    rows.append(compare(Row(data.name, corner, "clock_energy", "pJ", table, tolerance, energy_fine)))

    # Setup, hold and pulse width by two trials each
    trials = flop_trials()
    for first in range(0, len(trials), 2):
        pair = trials[first:first + 2]
        step = max(trial.bisection_step() for trial in pair)
        tables_of = [constraint_table(data, trial) for trial in pair]
        # Exchanged tables put one edge's figure on the other, and the trial above the table of the later edge then
        # fails once the two lie more than one bisection step and one time step apart; twice that is asked.
        edges_apart(f"{data.name} {corner} {pair[0].kind}", *tables_of, step + FLOP_STEP_NS)
        for trial, table in zip(pair, tables_of):
            row = Row(data.name, corner, f"{trial.kind}_{trial.edge}", "ns", table, 2 * step + FLOP_STEP_NS)
            if trial.kind == "pulse":
                # The table keeps the greater width of storing 1 and storing 0, so both must work above it
                # and one must fail below it.
                rows.append(bracket_row(row, step, lambda value, trial=trial: all(works(trial, value, level)
                                                                                   for level in (1, 0))))
            else:
                rows.append(bracket_row(row, step, lambda value, trial=trial: works(trial, value, None)))
    return rows


def check_flop(data, netlist, out):
    corner = corner_of(data)
    flop = flop_of(data, netlist)
    out = Path(out)
    clock_delays = clock_q(flop, corner, out / "clock_q")
    fine = energy_run(flop, corner, FLOP_STEP_NS, out / "energy_fine")
    coarse = energy_run(flop, corner, deck.TRIAL_STEP_NS, out / "energy_coarse")
    return flop_rows(data, clock_delays, fine, coarse, trial_judge(flop, corner, out))


def trial_judge(flop, corner, out):
    """works(trial, value, level): whether one trial works, after the settled trial of its point for a setup or hold."""
    count = itertools.count()
    settled = {}

    def simulated(trial, value, level):
        folder = out / f"{trial.kind}_{trial.edge}" / f"{next(count):02d}"
        return run_trial(flop, corner, trial, value, level, folder)

    def works(trial, value, level):
        if trial.kind == "pulse":
            return judge(simulated(trial, value, level), None)
        if trial not in settled:
            delay = simulated(trial, trial.settle_offset(), level)
            if not delay:
                raise CharError(flop.name, corner.name, f"{trial.kind} {trial.edge}",
                                f"the settled trial at {trial.settle_offset() * 1e3:.2f} ps did not take Q in time")
            settled[trial] = delay
        return judge(simulated(trial, value, level), settled[trial])

    return works


# OFF THE GRID
# Setup and hold of our flip-flop at one point between the table's slews, where signoff's arcs check, run at the grid
# points, cannot see the bilinear reading. A trial one bisection step and one time step above the reading must work.
OFF_GRID_SLEW_NS = 0.04


def off_grid_trials():
    return [Trial(kind, edge, OFF_GRID_SLEW_NS, OFF_GRID_SLEW_NS) for kind in deck.CONSTRAINTS for edge in ("rise", "fall")]


def off_grid_rows(data, works):
    corner = data.corner["name"]
    sequential = data.sequential
    for slew in (OFF_GRID_SLEW_NS,):
        if any(abs(slew - point) < 1e-9 for point in sequential.constraint_slews_ns):
            raise ValueError(f"{data.name}: {slew} ns lies on the constraint axis")
    rows = []
    for trial in off_grid_trials():
        step = trial.bisection_step()
        table = constraint_table(data, trial)
        row = Row(data.name, corner, f"{trial.kind}_{trial.edge}_off_grid", "ns", table, step + FLOP_STEP_NS)
        row.taken = table + step + FLOP_STEP_NS
        if not works(trial, row.taken, None):
            row.failure = (f"{row.cell} {row.corner} {row.figure}: tables read {table * 1e3:.2f} ps at "
                           f"{OFF_GRID_SLEW_NS * 1e3:g} ps D and CLK slew, and the flip-flop failed at "
                           f"{row.taken * 1e3:.2f} ps")
        rows.append(row)
    return rows


def check_off_grid(data, netlist, out):
    corner = corner_of(data)
    return off_grid_rows(data, trial_judge(flop_of(data, netlist), corner, Path(out)))


# COMMAND LINE
OWN_FLOP = "stave_dff_1"
CELLS = (INVERTER, FLOP, OWN_FLOP)


def task(work):
    """Rows and a run failure or None for one cell at one corner."""
    char, netlists, out, corner, name = work
    netlist = Path(netlists) / f"{name}.spice"
    if not netlist.exists():
        return [], f"no extracted netlist {netlist}"
    try:
        data = tables.load_cell(Path(char) / corner / name)
        if data.sequential is None:
            check = check_inverter
        else:
            check = check_off_grid if not data.kit else check_flop
        return check(data, netlist, Path(out) / corner / name), None
    except (ValueError, KeyError, CharError) as error:
        return [], f"{type(error).__name__}: {error}"


def shown(row):
    scale, unit = SHOWN[row.unit]
    if row.simulated is None:
        missed = "" if row.missed is None else f"missed {row.missed * scale:.2f}, "
        simulated = f"{missed}took {row.taken * scale:.2f} {unit}"
    else:
        simulated = f"{row.simulated * scale:.4g} {unit} ({row.difference * scale:+.3g}, ±{row.tolerance * scale:.3g})"
    return f"  {row.figure:<18} {row.table * scale:10.4g} {unit}  {simulated}"


def main():
    parser = argparse.ArgumentParser(prog="python -m stave.char.crosscheck")
    parser.add_argument("--char", default="build/char", help="folder of the characterisation results")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--out", default="build/crosscheck")
    parser.add_argument("--jobs", type=int, default=2, help="cells checked at once, each running one ngspice at a time")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args()

    begin = time.monotonic()
    work = [(args.char, args.netlists, args.out, corner.name, name) for corner in corners() for name in args.cells]
    # The flip-flops take longest, so they start first.
    started = sorted(work, key=lambda entry: entry[4] == INVERTER)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        finished = dict(zip(map(tuple, started), pool.map(task, started)))
    outcomes = [finished[tuple(entry)] for entry in work]

    failed = 0
    record = []
    for (_, _, _, corner, name), (rows, error) in zip(work, outcomes):
        record += [{**vars(row), "difference": row.difference} for row in rows]
        print(f"{name} at {corner}")
        for row in rows:
            print(f"{shown(row)}  {'FAILED: ' + row.failure if row.failure else 'ok'}")
        if error:
            print(f"  FAILED {error}")
        if error or any(row.failure for row in rows):
            failed += 1
    print(f"{len(outcomes) - failed} of {len(outcomes)} cross-checks passed in {time.monotonic() - begin:.0f} s")
    summary = Path(args.out) / "rows.json"
    summary.unlink(missing_ok=True)
    if failed:
        return 1
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
